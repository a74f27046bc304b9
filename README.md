# indigo-vref

Indigo-vref is a trimmed 0.500 V current-mode bandgap reference macro on IHP SG13G2. It runs from a 1.08 to 1.32 V core supply over -40 to 125 C and is trimmed once, at 27 C and 1.2 V, by a 5-bit code on pins. The core is the Banba current-mode circuit. An error amplifier holds the two core nodes A and B equal, so each leg of a PMOS mirror carries Vbe/R1 + dVbe/R0, and two units of that current flow in the trim ladder R3.

    VREF = 2 R3(code) (Vbe1/R1 + dVbe/R0),   dVbe = (kT/q) ln 8

Every block is hand-written SPICE on the kit's sg13_lv MOS, npn13G2, rppd, rhigh and cap_cmim devices. The resistor sizes come from a Python derivation that solves Vbe(T) from the kit's VBIC model of npn13G2, at the design point held in ip/design_point.toml. The core (vref_core) and the mirror (vref_mirror) are drawn by one KLayout script from the kit's PCells, and every row is simulated with both extracted. A Verilog-A model of VREF(T, VDD, code) takes its parameters from block runs at each corner. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The signal path is shown below.

    VDD ─┬────────┬─────────┬──────────┬─────────────── VDD
       Cbyp     MP_A      MP_B     MP_OUT x2                 vref_mirror
         └─ PG ───┴─────────┴──────────┘
            ▲     │A        │B         └─ 2.6k ─ VREF ── vref_trim (R3, TRIM4..0)
            │   9Q ∥ R1A  R0+72Q ∥ R1B                       vref_core
            │     │TA       │TB
            ├── vref_amp (INP = TB, INN = TA, self-biased, HOLDB, EN)
            └── vref_startup (npn sense on A, HOLDB)

Every mirror unit has 30 kOhm of rppd in its source. The amplifier's bias is a self-biased loop whose current does not follow VDD. Its start-up injects into both sides of the loop, the bias node NB and the cascode gate NK, while the loop carries no current, so the bias runs before the core is released. While HOLDB is low the second stage is parked (its source switch open, N1 tied to ND) and the sink's current flows through a replica of one mirror unit switched onto PG, so PG sits at the running VSG and the core starts near its final current. When the sense device of vref_startup sees current in node A and the supply lies a PMOS threshold above tap A, HOLDB rises, the replica lets go and the second stage takes over at its balanced current. EN low opens the foot of the amplifier's NMOS, grounds the bias node and pulls PG to VDD, which turns the whole macro off.

## 2. Results

The table below gives the figures of the present design against the specification's limits and the design's own goals, from the whole `signoff run` of each configuration that .ci/run made in a clean clone with an empty HOME on 2026-12-26 at commit a69ceda, whose circuit and benches are those of the present design except the model bench, and for the model rows from the same run at commit fb0d5dd, whose model bench is the present one. Neither run is a whole pass: a69ceda's model bench timed out at slow_1p08V_m40C and fb0d5dd's start-up bench, with a slower release of the forced NK run since reverted, stopped on one sample (doc/failures.rst notes 48 and 50). Rows of signoff/indigo_vref.toml are simulated with vref_core and vref_mirror extracted (Magic, capacitance only) and the amplifier, trim ladder and start-up on their schematics, marked "extracted". The two rows of vref_core.toml and vref_mirror.toml take only their own block from its layout, from `signoff run` of each at the present commit in the working tree (SIGNOFF PASS for both). The derivation row compares the derivation with ngspice on the npn13G2 units alone, with no layout. The model row compares the Verilog-A model, fitted at each corner from block runs, with the whole macro on transistors. Rows with samples give the range over 20 fixed-seed mismatch samples at each corner. The trim bench sweeps temperature and supply itself, so the lock judges it at four corners.

| Row (bench) | Source | Limit | typ, 1.20 V, 27 C | slow, 1.08 V, -40 C | fast, 1.32 V, 125 C | fs, 1.08 V, 125 C | fs, 1.08 V, -40 C |
|---|---|---|---|---|---|---|---|
| VREF before trim, code 16 (vref) | extracted | 0.485 to 0.515 V at typ | 0.5018 | - | - | - | - |
| VREF before trim, code 16 (vref) | extracted | 0.480 to 0.525 V | 0.5018 | 0.5039 | 0.4999 | 0.4997 | 0.5000 |
| Worst error after trim, 20 samples (trim) | extracted | at most 2 %, stretch 1 % | 0.11 to 0.82 | 0.17 to 0.79 | 0.15 to 0.75 | 0.14 to 0.82 | - |
| Predicted less measured worst error, 20 samples (trim) | model and extracted | goal -1 to 1 % | -0.62 to 0.06 | -0.63 to -0.03 | -0.56 to 0.03 | -0.57 to 0.06 | - |
| Box tempco (tempco) | extracted | at most 75 ppm/C | 14.6 | 20.2 | 8.9 | 5.5 | 5.5 |
| Box tempco, core alone drawn (vref_core.toml) | extracted | at most 75 ppm/C | 14.1 | 19.6 | 8.5 | 6.2 | 6.2 |
| PSRR at 1 kHz, ripple transient (psrr) | extracted | at least 40 dB | 63.2 | 42.7 | 51.5 | 48.2 | 42.6 |
| PSRR at 1 kHz, AC (psrr) | extracted | goal 60 dB, within 1 dB of the ripple | 63.2 | 42.7 | 51.5 | 48.2 | 42.6 |
| PSRR at DC, two operating points (psrr) | extracted | goal 60 dB | 68.9 | 43.3 | 51.5 | 48.5 | 43.2 |
| Line regulation (psrr) | extracted | stretch -0.2 to 0.2 %/V | 0.07 | -1.36 | 0.53 | 0.75 | -1.38 |
| Least PSRR, 10 Hz to 100 MHz, AC (psrr) | extracted | goal 40 dB | 26.9 | 25.8 | 28.9 | 26.0 | 25.5 |
| Least PSRR less the ripple transient at its frequency (psrr) | extracted | goal within 1 dB | 0.000 | 0.001 | 0.000 | 0.002 | 0.001 |
| PSRR at 10 MHz (psrr) | extracted | at least 25 dB, stretch 35 dB | 55.8 | 56.5 | 54.0 | 54.1 | 53.7 |
| PSRR at 10 MHz, mirror alone drawn (vref_mirror.toml) | extracted | at least 25 dB | 55.8 | 56.5 | 54.0 | 54.1 | 53.7 |
| Phase margin (stability) | extracted | at least 50 deg | 71.9 | 73.8 | 66.6 | 67.9 | 68.4 |
| Start-up time from the start of the 10 us ramp, 20 samples (startup) | extracted | at most 100 us | 13.1 to 13.4 | 16.4 to 16.7 | 11.2 to 11.3 | 12.0 to 12.3 | 13.1 to 13.4 |
| VREF at the end of every start-up run, 20 samples (startup) | extracted | 0.480 to 0.525 V | 0.491 to 0.514 | 0.495 to 0.514 | 0.486 to 0.515 | 0.486 to 0.515 | 0.491 to 0.510 |
| Overshoot of the supply ramps, 20 samples (startup) | extracted | goal at most 20 % | 3.3 to 4.4 | 0.7 to 2.0 | 8.2 to 13.0 | 13.6 to 19.4 | 0.8 to 1.9 |
| Excursion after first arrival, start-up runs, 20 samples (startup) | extracted | goal at most 1 % | 18.0 to 24.6 | 18.7 to 20.9 | 11.4 to 19.9 | 13.6 to 19.4 | 18.2 to 20.8 |
| Worst settling over the restart cases, 20 samples (restart) | extracted | at most 100 us, row of the design | 13.0 to 13.4 | 16.4 to 16.6 | 11.2 to 11.3 | 12.0 to 12.3 | 13.0 to 13.3 |
| VREF at the end of every restart case, 20 samples (restart) | extracted | 0.480 to 0.525 V, row of the design | 0.491 to 0.514 | 0.495 to 0.514 | 0.486 to 0.515 | 0.486 to 0.515 | 0.491 to 0.510 |
| Overshoot over the restart cases, 20 samples (restart) | extracted | goal at most 20 % | 2.2 to 6.7 | 0.0 to 0.0 | 8.2 to 13.0 | 13.6 to 19.4 | 0.0 to 0.0 |
| Excursion after first arrival, restart cases, 20 samples (restart) | extracted | goal at most 1 % | 2.2 to 6.7 | 0.9 to 1.0 | 8.2 to 13.0 | 13.6 to 19.4 | 0.9 to 1.0 |
| Supply current with EN low (enable) | extracted | at most 20 nA at typ, 1 uA at fast, rows of the design | 14.8 | - | 260.9 | - | - |
| EN falling to VREF below 10 mV (enable) | extracted | at most 10 us, row of the design | 5.3 | 6.4 | 4.5 | 4.4 | 4.3 |
| EN rising to VREF within 1 % (enable) | extracted | at most 100 us, row of the design | 5.5 | 7.5 | 4.8 | 5.0 | 4.9 |
| Bias loop running before the hold releases (enable) | extracted | at least 0 us, row of the design | 0.41 | 0.48 | 0.38 | 0.64 | 0.40 |
| Supply current (idd) | extracted | at most 40 uA at typ | 27.0 | - | - | - | - |
| Output noise at 1 kHz (noise) | extracted | goal 400 nV/rtHz | 717 | 682 | 730 | 753 | 619 |
| Output noise, 0.1 to 10 Hz (noise) | extracted | goal 23 uVrms | 28.9 | 27.8 | 30.0 | 31.7 | 26.3 |
| Output noise, 10 Hz to 100 kHz (noise) | extracted | recorded, uVrms | 168 | 153 | 176 | 180 | 147 |
| Vbe of the derivation against ngspice (derivation) | schematic | at most 4 mV | 0.00001 | 0.00002 | 0.00001 | 0.00001 | 0.00001 |
| Model against transistors (model) | model | at most 2 mV | 0.35 | 0.36 | 0.37 | 0.34 | 0.34 |
| Amplifier offset fitted by the model, at the taps (model) | model | -1 to 1 mV, row and goal of the design | 0.10 | 0.11 | 0.07 | 0.10 | 0.10 |

The supply current row holds at the typical corner only, and the disabled current at typ_1p20V_27C and fast_1p32V_125C. The restart bench runs, on one transient a sample, the 10 us ramp with EN tied high, EN rising after 40 us low, a 1 us EN pulse, and supply dips to 0.5 and 0.8 V for 2 and 20 us, each measured from its event (for the dips, the supply's return). The enable bench runs one disable and enable on the nominal sample and measures the time from each hold release back to the start of the bias loop. The goals of signoff/indigo_vref.toml bound the saturation margin of every device of the signal path, the offset between the core nodes (within 1 mV), HOLDB at rest (under 5 mV below VDD), VREF at the operating point of the small-signal and noise benches, the trim ladder's steps, switch Ron, gate current and leakage, the model's fitted offset, the trim prediction, and the overshoot and the excursion after arrival of every start-up and restart case. The goals that are missed stand in signoff/pending with their best figures and the attempts recorded in doc/failures.rst: the least PSRR over frequency (40 dB), PSRR at DC and at 1 kHz (60 dB), the output noise at 1 kHz and from 0.1 to 10 Hz, the excursion after arrival of the start-up and restart cases (the hot corners' ramp passes through the band, and the forced NK run dips after its release), and HOLDB at rest at fast_1p32V_125C (17.5 mV). The box tempco rose from 7.3 to 14.6 ppm/C at typ and from 11.6 to 20.2 ppm/C at slow with the enable and hold devices of the amplifier, well inside the specification's 75 ppm/C, and the curvature step takes it up again. The PSRR row takes a 1 kHz ripple transient from zero, and the AC figure beside it, after an operating point seeded from the running state, agrees within 0.04 dB. The start-up time is counted from the start of the supply ramp, because at the fast corner VREF reaches its band before the ramp ends.

The planted faults are caught in the same run. fault_startup_hold (the HOLDB driver's PMOS source on VSS, so the core stays held in its precharged state) fails startup_time. fault_amp_load (the first-stage load of the amplifier drawn with two fingers on its output side) fails vref_untrimmed_typ, and as fault_amp_load_model it moves the model's fitted offset past the bounds of the row model_offset, which its goal shares. fault_enable_foot (the gate of the amplifier's foot switch tied to VDD) fails idd_disabled_typ, and fault_bias_start (the start device of the bias cascode gate left out) fails bias_lead. fault_mirror_via (a via left out of the mirror's output leg) fails lvs of vref_mirror.

The supply rejection and the output noise at the five corners are shown below, drawn by doc/plots.py (`make plots`) from bench runs on 2026-12-26 at commit fb0d5dd, with vref_core and vref_mirror extracted (marked extracted, as in the table above). The rejection comes from the AC after the seeded operating point, and the noise from the noise bench on the Sparse solver.

![PSRR over frequency](doc/psrr_frequency.png)

![Output noise density](doc/noise_density.png)

The mismatch budget below comes from `make mismatch-budget` on the circuit of commit 2b66dee (that of 297287e), with vref_core and vref_mirror extracted: the trim bench over 20 samples at typ_1p20V_27C with the mismatch of one block at a time. It gives the sigma of VREF at code 16 before trim, its share of the variance with every block drawn, and the worst error after trim.

| Block | Sigma before trim | Share | Worst after trim |
|---|---|---|---|
| core array | 0.714 % | 39.5 % | 0.640 % |
| core resistors | 0.405 % | 12.7 % | 0.401 % |
| mirror | 0.467 % | 16.8 % | 0.332 % |
| amplifier | 0.423 % | 13.8 % | 0.317 % |
| trim ladder | 0.084 % | 0.5 % | 0.397 % |
| start-up | 0.001 % | 0.0 % | 0.317 % |
| every block | 1.138 % | 100 % | 0.694 % |

Over 200 samples (`make mismatch-200`, same circuit) the worst error after trim is 1.024 % at typ_1p20V_27C and 1.165 % at fs_1p08V_125C, above the goal of 0.75 %, which stands in signoff/pending.

Runs outside CI are recorded as follows. `make crossings` runs each block's shortest bench at the 40 crossings of process, passives, supply and temperature, and the trim bench over 20 samples at the ten pairs of process and passives, and its tables are doc/crossings.rst. `make mismatch-200` gives the trimmed error over 200 samples and `make mismatch-budget` each block's share of it, recorded in doc/design_review.rst sections 5 and 9. `make loop-budget` gives the loop's node capacitances and poles (section 8 there), and `make psrr-100hz` the AC beside a 100 Hz ripple. `make ladder` gives the trim ladder's steps at three corners, recorded beside RV4 in the same document.

## 3. Use

### 3.1 Instantiation

The top cell indigo_vref in ip/indigo_vref.spice has the ports below. Include the five block files and the top file, then instantiate it with a 20 pF cap_cmim from VREF to VSS (115 x 115 um).

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VREF | output | 0.500 V after trim, 20 pF cap_cmim to VSS, high-impedance loads only (about 68 kOhm source) |
| EN | input | enable, CMOS level, high for on; low turns the macro off and VREF falls to 0 V |
| TRIM0 to TRIM4 | input | static trim code, CMOS levels, TRIM4 the MSB; code 16 is the mid code |

    XREF VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 indigo_vref
    XCL  VREF VSS cap_cmim w=115u l=115u

The macro holds no clocked logic. EN and the trim bits are static pins driven by the chip's registers, so the project has no logic bench, no digital flow and no logic fault. The trim pins may sit at either level while EN is low.

### 3.2 Trim

The part is trimmed once on the tester, at 27 C and 1.2 V:

1. Apply code 16 (TRIM4 high, the others low) and measure VREF after it has settled (V16).
2. Scale V16 by the step table of the model card, R3(code) / R3(16) in datasheet section 5, and pick the code whose scaled value lies nearest 0.500 V.
3. Write the code into the trim register. The predicted error at 27 C and 1.2 V is V16 R3(code) / R3(16) / 0.500 - 1. Over temperature and supply the predicted VREF is V16 times the model's VREF at each point and the code, over the model's VREF at 27 C, 1.2 V and code 16.

src/indigo_vref/trim.py holds the procedure (`trim(v16, table)` and `predicted_worst`), and benches/trim.py runs it on the transistors with each mismatch sample.

### 3.3 Model

`make model` compiles model/indigo_vref.va with OpenVAF into build/model/indigo_vref.osdi. Load it in ngspice with `osdi build/model/indigo_vref.osdi` (or `pre_osdi` in a control block), include the typical card model/indigo_vref_typ.lib, and instantiate

    NREF VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 indigo_vref_typ

The card of any corner is written by the model bench into its run folder (indigo_vref_fit.lib), and `make model-card` writes the typical one again.

### 3.4 Checks

The tools needed are ngspice, OpenVAF, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module (the machine's $PYTHON_EXE), Python 3 with venv, GNU make and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job runs the derivation and then the whole reference at the typical corner, and prints the sizes and VREF:

    make run

The tests run the unit tests in a virtual environment under build/, draw both layouts, measure LU.b and the wide-metal spacing rules on them, compile the model, and run `signoff run` on each configuration in signoff/, printing the CPU time of each:

    make test

The configurations took the CPU time below, simulations included. The clean-clone run of .ci/run at commit fb0d5dd took 59 min 21 s in all on 8 cores, over the 45 minutes aimed at, while `make plots` ran beside it. The restart bench (100 runs of a 1.1 ms transient), the waveforms of the start-up bench and the model bench's seeded sweeps added to indigo_vref.toml. That run stopped after indigo_vref.toml, so vref_core.toml and vref_mirror.toml were run alone at the present commit.

| Configuration | Run | Elapsed | CPU (user + system) |
|---|---|---|---|
| signoff/indigo_vref.toml | clean clone, fb0d5dd | 3480 s | 12232 core-s |
| signoff/vref_core.toml | working tree, present commit | 27 s | 133 core-s |
| signoff/vref_mirror.toml | working tree, present commit | 14 s | 63 core-s |

Longer runs outside CI are `make benches` (every bench at the five corners, nominal sample), `make trim-corners`, `make ladder`, `make crossings`, `make mismatch-200`, `make mismatch-budget` (the trim bench with the mismatch of one block at a time), `make psrr-100hz` (AC beside a 100 Hz ripple) and `make loop-budget` (node capacitances and poles of the loop). `make png` redraws the layout pictures and `make plots` the datasheet's curves.

## 4. Blocks

Each block is one subcircuit in one file under ip/.

| Block | Ports | Contents |
|---|---|---|
| vref_core | A B TA TB VSS | 3 x 3 units of nine npn13G2 each (81 instances), R0 of 5 and R1A, R1B of 39 equal rppd units (1 x 28.29 um, 7.34 kOhm), taps 23 units above ground; drawn |
| vref_mirror | VDD VSS PG DA DB DOUT | PMOS 22/6 um legs A and B and two legs for OUT, each with 30 kOhm of rppd in its source, OUT reaching DOUT through 2.6 kOhm, cap_cmim bypass from PG to VDD; drawn |
| vref_amp | VDD VSS INP INN OUT HOLDB EN | two-stage Miller amplifier: self-biased cascoded bias of about 1 uA with its own start-up into NB and NK, built of a 32/8 um NMOS unit (bias, tail, four for the sink), 120/6 um input pair, 16/16 um load, eight 4/4 um second-stage units, Cc about 5.4 pF with an rppd nulling resistor; while HOLDB is low the second stage is parked and a replica of a mirror unit precharges PG; EN low opens the NMOS foot switch and pulls PB, BS and PG to VDD |
| vref_trim | VREF VSS VDD TRIM0..TRIM4 | R3 of 68.2 kOhm at code 15.5, binary segments XSTEP1 to XSTEP16 of 1 to 16 LSB (0.39 %) shorted by 40/0.13 um NMOS switches, 2.5 kOhm of base below the switches |
| vref_startup | VDD VSS SENSE TAP HOLDB EN | one npn13G2 unit sensing node A into a PMOS mirror and rhigh; a supply check that holds while VDD lies less than a PMOS threshold above tap A; a gate and an inverter that drive HOLDB rail to rail |
| indigo_vref | VDD VSS VREF EN TRIM0..TRIM4 | top cell, with route loads (cparasitic) on the nets between blocks |

## 5. Layout

The two drawn blocks are shown below, as written by `make png`.

| Cell | Size | Picture |
|---|---|---|
| vref_core | 125.7 x 129.0 um (16209 um2) | doc/vref_core_layout.png |
| vref_mirror | 118.9 x 58.3 um (6935 um2) | doc/vref_mirror_layout.png |

The npn array is a 3 x 3 common centroid of units with the node-A unit at its centre, each unit its nine npn13G2 as a 3 x 3 group, inside a ring of dummy devices. Two substrate tie strips run between unit rows and one below the array, so every N+ area lies within 20 um of a tie. R0, R1A and R1B are interdigitated in one row of equal units with a dummy at each end. The mirror is one row of ten fingers (dummy, OUT A B OUT OUT B A OUT, dummy) under one NWell with a well tie, with Cbyp beside it. The output leg's resistor and the four source resistors lie below the buses, each source resistor reaching its bus on Metal3.

## 6. Files

| Path | Contents |
|---|---|
| ip/ | the five blocks, the top cell, the design point and the writer of the core's resistor segments |
| model/ | the Verilog-A model and its typical card, written by `make model-card` |
| layout/ | the layout script of vref_core and vref_mirror and the rule measurement command |
| benches/ | ngspice decks, the command benches derivation.py, trim.py, model.py, startup.py, restart.py and enable.py, the noise ranking noise_contributors.py, and the run scripts crossings.py, mismatch.py and mismatch_budget.py |
| src/indigo_vref/ | VBIC model reader, sizing derivation, trim procedure, model fit, start-up figures, waveform figures of the restart and enable benches, rule measurement, crossing tables, plot readers and the extraction's npn setting |
| tests/ | unit tests, with their inputs and the planted-fault patches in tests/cases/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossing table, the plot script and the pictures |
