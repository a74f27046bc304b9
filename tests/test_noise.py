# ==============================================================================
# test_noise.py    Noise bench, contributor ranking and the kit's resistors
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import test_bench_measurements as bench
from support import CASES, ROOT, load_module

contributors = load_module("noise_contributors", "benches/noise_contributors.py")

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SUPPLY = 1.2
FIGURES = ["vref_op", "noise_10_nv", "noise_1k_nv", "noise_100k_nv", "noise_lf_uvrms",
           "noise_band_uvrms"]
NOISE_FIGURES = FIGURES[1:]
SCRIPT = ROOT / "benches" / "noise_contributors.py"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def seed_lines():
    """The deck's own .param and .nodeset lines of the seeded operating point."""
    deck = (bench.BENCHES / "noise.sp").read_text()
    return "".join(line for line in deck.splitlines(keepends=True)
                   if line.startswith((".param seed_", ".nodeset")))


def run_noise(case, tmp_path, monkeypatch, **params):
    """The bench's control block and seeds on a case circuit."""
    text = (CASES / case).read_text()
    ends = list(bench.END.finditer(text))
    assert ends, f"{case} has no .end line"
    cases = tmp_path / "cases"
    cases.mkdir()
    cut = ends[-1].start()
    (cases / case).write_text(text[:cut] + seed_lines() + text[cut:])
    monkeypatch.setattr(bench, "CASES", cases)
    folder = tmp_path / "run"
    folder.mkdir()
    return bench.simulate("noise", case, folder, **params), folder


def rank(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=60, env=environment)
    return result.returncode, result.stdout + result.stderr


def thermal(resistance):
    return 4 * BOLTZMANN * KELVIN * resistance


def names_line(log):
    lines = [line for line in log.splitlines() if line.startswith("Largest contributors")]
    assert len(lines) == 1
    assert "=" not in lines[0]
    return lines[0].partition(": ")[2].split(", ")


# ------------------------------------------------------------------------------
# Known circuits
# ------------------------------------------------------------------------------

def rc_density(frequency, resistance=100e3, corner=10e3):
    return math.sqrt(thermal(resistance) / (1 + (frequency / corner) ** 2))


def rc_rms(low, high, resistance=100e3, corner=10e3):
    return math.sqrt(thermal(resistance) * corner
                     * (math.atan(high / corner) - math.atan(low / corner)))


class Pair:
    """R1 from the supply to VREF, R2 with flicker noise to ground, C on VREF."""

    def __init__(self, r1=20e3, r2=80e3, kf=0.0, c=1e-12):
        self.r1, self.r2, self.kf, self.c = r1, r2, kf, c
        self.current = SUPPLY / (r1 + r2)
        self.parallel = r1 * r2 / (r1 + r2)
        self.pole = 1 / (2 * math.pi * self.parallel * c)

    def gain(self, frequency):
        admittance = 1 / self.r1 + 1 / self.r2 + 2j * math.pi * frequency * self.c
        return abs(1 / admittance) ** 2

    def flicker(self, frequency):
        return self.kf * self.current ** 2 / frequency

    def device(self, name, frequency=1e3):
        current = thermal(1 / self.r1) if name == "r1" else (
            thermal(1 / self.r2) + self.flicker(frequency))
        return math.sqrt(current * self.gain(frequency))

    def density(self, frequency):
        current = thermal(1 / self.r1) + thermal(1 / self.r2) + self.flicker(frequency)
        return math.sqrt(current * self.gain(frequency))

    def rms(self, low, high):
        white = (thermal(1 / self.r1) + thermal(1 / self.r2)) * self.parallel ** 2
        pink = self.kf * self.current ** 2 * self.parallel ** 2

        def area(frequency):
            ratio = frequency / self.pole
            return (white * self.pole * math.atan(ratio)
                    + pink * (math.log(frequency) - 0.5 * math.log(1 + ratio ** 2)))

        return math.sqrt(area(high) - area(low))


# Flicker of R2 above R1's thermal noise at 1 kHz, and dominant below 10 Hz
FLICKER_KF = 8.6e-12


# ------------------------------------------------------------------------------
# Density and rms
# ------------------------------------------------------------------------------

def test_rc_density_and_rms(tmp_path, monkeypatch):
    log, _ = run_noise("noise_rc.sp", tmp_path, monkeypatch)
    bench.clean(log)
    assert bench.figure(log, "vref_op") == pytest.approx(SUPPLY, abs=1e-6)
    assert bench.figure(log, "noise_10_nv") == pytest.approx(rc_density(10) * 1e9, rel=1e-4)
    assert bench.figure(log, "noise_1k_nv") == pytest.approx(rc_density(1e3) * 1e9, rel=1e-4)
    # one tenth of the low-frequency value, past the pole
    assert bench.figure(log, "noise_100k_nv") == pytest.approx(rc_density(1e5) * 1e9, rel=1e-4)
    assert bench.figure(log, "noise_lf_uvrms") == pytest.approx(rc_rms(0.1, 10) * 1e6, rel=2e-3)
    assert bench.figure(log, "noise_band_uvrms") == pytest.approx(rc_rms(10, 1e5) * 1e6, rel=2e-3)


def test_flicker_integrates_over_ln_f(tmp_path, monkeypatch):
    # Below 10 Hz the 1/f part leads, so the low band holds kf I^2 ln 100
    pair = Pair(kf=FLICKER_KF)
    log, _ = run_noise("noise_pair.sp", tmp_path, monkeypatch, kf=FLICKER_KF)
    bench.clean(log)
    for name, frequency in (("noise_10_nv", 10), ("noise_1k_nv", 1e3), ("noise_100k_nv", 1e5)):
        assert bench.figure(log, name) == pytest.approx(pair.density(frequency) * 1e9, rel=1e-4)
    assert bench.figure(log, "noise_lf_uvrms") == pytest.approx(pair.rms(0.1, 10) * 1e6, rel=1e-4)
    assert bench.figure(log, "noise_band_uvrms") == pytest.approx(pair.rms(10, 1e5) * 1e6, rel=2e-3)


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

def test_noise_runs_on_sparse_under_klu(tmp_path, monkeypatch):
    # The case sets KLU as the sign-off header does
    assert ".option klu" in (CASES / "noise_rc.sp").read_text()
    log, _ = run_noise("noise_rc.sp", tmp_path, monkeypatch)
    assert "Using SPARSE 1.3 as Direct Linear Solver" in log
    assert "Using KLU" not in log
    assert bench.figure(log, "noise_1k_nv") == pytest.approx(rc_density(1e3) * 1e9, rel=1e-4)


def test_noise_fails_without_the_sparse_option(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (bench.BENCHES / "noise.sp").read_text()
    assert text.count("option sparse") == 2
    (benches / "noise.sp").write_text(text.replace("option sparse", "option klu"))
    monkeypatch.setattr(bench, "BENCHES", benches)
    log, folder = run_noise("noise_rc.sp", tmp_path, monkeypatch)
    assert "not (yet) supported with 'option KLU'" in log
    for name in NOISE_FIGURES:
        bench.assert_failed(log, name)
    assert not (folder / contributors.RAW_FILE).exists()


# ------------------------------------------------------------------------------
# Operating point and inputs
# ------------------------------------------------------------------------------

def test_unsettled_state_prints_no_figure(tmp_path, monkeypatch):
    # 0.1 s of time constant: the transient ends near 12 mV, the DC point at 1.2 V
    log, folder = run_noise("noise_rc.sp", tmp_path, monkeypatch, c="1u")
    assert "no operating point within 1 mV" in log
    for name in FIGURES:
        bench.assert_failed(log, name)
    assert not (folder / contributors.RAW_FILE).exists()


def test_circuit_without_measured_nets_fails(tmp_path):
    log = bench.simulate("noise", "bench_missing.sp", tmp_path)
    for name in FIGURES:
        bench.assert_failed(log, name)


def test_circuit_without_input_source_fails(tmp_path, monkeypatch):
    log, folder = run_noise("noise_no_source.sp", tmp_path, monkeypatch)
    for name in NOISE_FIGURES:
        bench.assert_failed(log, name)
    assert rank(folder)[0] != 0


# ------------------------------------------------------------------------------
# Contributors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r1, r2, first, second", [
    (20e3, 80e3, "r1", "r2"),
    (80e3, 20e3, "r2", "r1"),
])
def test_contributors_rank_either_order(r1, r2, first, second, tmp_path, monkeypatch):
    # The smaller resistor has the larger current noise
    pair = Pair(r1=r1, r2=r2)
    _, folder = run_noise("noise_pair.sp", tmp_path, monkeypatch, r1=r1, r2=r2)
    code, log = rank(folder)
    assert code == 0, log
    assert names_line(log)[:2] == [first, second]
    assert bench.figure(log, "noise_top1_nv") == pytest.approx(pair.device(first) * 1e9, rel=1e-4)
    assert bench.figure(log, "noise_top2_nv") == pytest.approx(pair.device(second) * 1e9, rel=1e-4)
    # the nets held for the seeds carry no noise to VREF
    assert bench.figure(log, "noise_top3_nv") == pytest.approx(0, abs=1e-9)


def test_contributors_add_flicker_and_thermal_parts(tmp_path, monkeypatch):
    # R2's thermal part alone is half of R1's; with its flicker part it leads
    pair = Pair(kf=FLICKER_KF)
    assert thermal(1 / pair.r2) < thermal(1 / pair.r1) < thermal(1 / pair.r2) + pair.flicker(1e3)
    _, folder = run_noise("noise_pair.sp", tmp_path, monkeypatch, kf=FLICKER_KF)
    code, log = rank(folder)
    assert code == 0, log
    assert names_line(log)[:2] == ["r2", "r1"]
    assert bench.figure(log, "noise_top1_nv") == pytest.approx(pair.device("r2") * 1e9, rel=1e-4)
    assert bench.figure(log, "noise_top2_nv") == pytest.approx(pair.device("r1") * 1e9, rel=1e-4)


def raw_text(entries, frequency=1e3, plot=contributors.PLOT_NAME, count=None):
    """An ngspice ASCII raw file of one point."""
    names = ["frequency"] + [name for name, _ in entries]
    values = [frequency] + [value for _, value in entries]
    lines = ["Title: * synthetic", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}", "No. Points: 1",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]!r}")
    lines += [f"\t{value!r}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def device_entries(devices):
    """Total, then flicker and thermal parts, of each device, and the output."""
    entries = []
    for name, flicker, white in devices:
        entries.append((f"onoise_{name}", math.sqrt(flicker ** 2 + white ** 2)))
        entries.append((f"onoise_{name}_1overf", flicker))
        entries.append((f"onoise_{name}_thermal", white))
    output = math.sqrt(sum(flicker ** 2 + white ** 2 for _, flicker, white in devices))
    return sorted(entries) + [("onoise_spectrum", output)]


def test_contributors_group_by_name_not_by_order():
    # Sorted by name, r10 falls between r1 and the parts of r1
    devices = [("r1", 3e-9, 4e-9), ("r10", 0.0, 6e-9), ("r2", 2e-9, 0.0), ("m1", 1e-9, 1e-9)]
    entries = device_entries(devices)
    order = [name for name, _ in entries]
    assert order.index("onoise_r10") < order.index("onoise_r1_1overf")
    totals = contributors.device_totals(*zip(*[("frequency", 1e3)] + entries))
    assert totals == pytest.approx({"r1": 5e-9, "r10": 6e-9, "r2": 2e-9, "m1": math.sqrt(2e-18)})
    ranked = contributors.largest(totals)
    assert [name for name, _ in ranked] == ["r10", "r1", "r2"]


def test_contributors_add_a_repeated_part_name():
    # PSP lists its flicker part twice
    entries = [("onoise_m1", 5e-9), ("onoise_m1_flicker", 3e-9), ("onoise_m1_flicker", 0.0),
               ("onoise_m1_thermal", 4e-9), ("onoise_r1", 1e-9), ("onoise_r1_thermal", 1e-9),
               ("onoise_r2", 1e-10), ("onoise_r2_thermal", 1e-10),
               ("onoise_spectrum", math.sqrt(26e-18 + 1e-20))]
    names, values = contributors.read_raw(raw_text(entries))
    totals = contributors.device_totals(names, values)
    assert totals["m1"] == pytest.approx(5e-9)


GOOD = device_entries([("r1", 0.0, 4e-9), ("r2", 3e-9, 1e-9), ("r3", 0.0, 1e-9)])


def garble(entries, name, value):
    return [(key, value if key == name else old) for key, old in entries]


@pytest.mark.parametrize("text", [
    "",
    raw_text(GOOD).replace("Values:\n", ""),
    raw_text(GOOD).replace("Variables:\n", ""),
    raw_text(GOOD, count=len(GOOD)),
    raw_text(GOOD).rsplit("\t", 1)[0] + "\n",
    raw_text(GOOD).replace("No. Points: 1", "No. Points: 2"),
    raw_text(GOOD, plot="Integrated Noise"),
    raw_text(GOOD, frequency=2e3),
    raw_text(GOOD).replace("\t4e-09\n", "\tfour\n"),
    raw_text(GOOD).replace("\t4e-09\n", "\tnan\n"),
    raw_text(garble(GOOD, "onoise_r2_thermal", 2e-9)),
    raw_text(garble(GOOD, "onoise_r1", 8e-9)),
    raw_text(garble(garble(GOOD, "onoise_r1", -4e-9), "onoise_r1_thermal", -4e-9)),
    raw_text([entry for entry in GOOD if entry[0] != "onoise_spectrum"]),
    raw_text(device_entries([("r1", 0.0, 4e-9), ("r2", 3e-9, 1e-9)])),
    raw_text([("onoise_spectrum", 0.0)]),
])
def test_contributors_refuse_garbled_files(text, tmp_path):
    (tmp_path / contributors.RAW_FILE).write_text(text)
    code, log = rank(tmp_path)
    assert code != 0
    assert "noise_top" not in log


def test_contributors_read_a_good_file(tmp_path):
    (tmp_path / contributors.RAW_FILE).write_text(raw_text(GOOD))
    code, log = rank(tmp_path)
    assert code == 0, log
    assert names_line(log) == ["r1", "r2", "r3"]
    assert bench.figure(log, "noise_top1_nv") == pytest.approx(4.0)
    assert bench.figure(log, "noise_top2_nv") == pytest.approx(math.sqrt(10))
    assert bench.figure(log, "noise_top3_nv") == pytest.approx(1.0)


def test_contributors_fail_without_file_or_folder(tmp_path):
    assert rank(tmp_path)[0] != 0
    assert rank(None)[0] != 0


# ------------------------------------------------------------------------------
# Kit resistors
# ------------------------------------------------------------------------------

def kit_simulate(case, workdir):
    """A whole case deck on the kit's R3_CMC and PSP models and cornerRES.lib."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    tech = Path(kit, "ihp-sg13g2", "libs.tech", "ngspice")
    needed = [tech / "osdi" / "psp103.osdi", tech / "osdi" / "r3_cmc.osdi",
              tech / "models" / "cornerRES.lib"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        pytest.fail(f"kit files not found: {', '.join(missing)}")

    init = ["set num_threads=1", f"setcs sourcepath = ( $sourcepath {tech / 'models'} )",
            f"osdi {needed[0]}", f"osdi {needed[1]}"]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    (workdir / "deck.sp").write_text((CASES / case).read_text())
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=workdir, capture_output=True,
                            text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(workdir)})
    return result.stdout + result.stderr


@pytest.mark.parametrize("device, low, high", [("rppd", 3e3, 8e3), ("rhigh", 80e3, 300e3)])
def test_kit_resistor_makes_thermal_noise(device, low, high, tmp_path):
    log = bench.clean(kit_simulate("noise_kit_resistors.sp", tmp_path))
    resistance = bench.figure(log, f"{device}_ohm")
    assert low < resistance < high
    density = bench.figure(log, f"{device}_density")
    assert density ** 2 == pytest.approx(thermal(resistance), rel=0.05)


@pytest.mark.parametrize("root", [None, "nokit"])
def test_kit_check_fails_without_the_kit(root, tmp_path, monkeypatch):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    with pytest.raises(pytest.fail.Exception):
        kit_simulate("noise_kit_resistors.sp", tmp_path)
