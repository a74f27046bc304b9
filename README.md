# indigo-vref

Indigo-vref is a trimmed 0.500 V current-mode bandgap reference macro on IHP SG13G2. It runs from a 1.08 to 1.32 V core supply over -40 to 125 C and is trimmed once, at 27 C and 1.2 V, by a 5-bit code on pins. The core is the Banba current-mode circuit. An error amplifier holds the two core nodes A and B equal, so each leg of a PMOS mirror carries Vbe/R1 + dVbe/R0, and two units of that current flow in the trim ladder R3.

    VREF = 2 R3(code) (Vbe1/R1 + dVbe/R0),   dVbe = (kT/q) ln 8

Every block is hand-written SPICE on the kit's sg13_lv MOS, npn13G2, rppd, rhigh and cap_cmim devices. The resistor sizes come from a Python derivation that solves Vbe(T) from the kit's VBIC model of npn13G2, at the design point held in ip/design_point.toml. The core (vref_core) and the mirror (vref_mirror) are drawn by one KLayout script from the kit's PCells, and every row is simulated with both extracted.

## 1. Block diagram

The signal path is shown below.

    VDD ─┬────────┬─────────┬──────────┬─────────────── VDD
       Cbyp     MP_A      MP_B     MP_OUT x2                 vref_mirror
         └─ PG ───┴─────────┴──────────┘
            ▲     │A        │B         └─ 12k ─ VREF ── vref_trim (R3, TRIM4..0)
            │   9Q ∥ R1A  R0+72Q ∥ R1B                       vref_core
            │     │TA       │TB
            ├── vref_amp (INP = TB, INN = TA, own rhigh bias, HOLDB)
            └── vref_startup (npn sense on A, injection into PG, HOLDB)

## 2. Ports

The top cell indigo_vref has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VREF | output | 0.500 V after trim, for a load of up to 20 pF |
| TRIM0 to TRIM4 | input | static trim code, CMOS levels; code 16 is the mid code |

The macro holds no clocked logic. The trim bits are static pins driven by the chip's trim register.

## 3. Blocks

Each block is one subcircuit in one file under ip/.

| Block | Ports | Contents |
|---|---|---|
| vref_core | A B TA TB VSS | 3 x 3 units of nine npn13G2 each (81 instances), R0 of 5 and R1A, R1B of 39 equal rppd units (1 x 28.29 um, 7.34 kOhm), taps 23 units above ground; drawn |
| vref_mirror | VDD VSS PG DA DB DOUT | PMOS 22/6 um legs A and B, two legs for OUT reaching DOUT through 12 kOhm, cap_cmim bypass from PG to VDD; drawn |
| vref_amp | VDD VSS INP INN OUT HOLDB | two-stage Miller amplifier built of a 32/8 um NMOS unit (bias, tail, four for the sink) and a 4/4 um PMOS unit (load, eight for the second stage), 80/4 um input pair, own rhigh bias, Cc about 7 pF with an rppd nulling resistor, second stage held off while HOLDB is low |
| vref_trim | VREF VSS VDD TRIM0..TRIM4 | R3 of 68.2 kOhm at code 15.5, binary segments of 1 to 16 LSB (0.39 %) shorted by 40/0.13 um NMOS switches, 2.5 kOhm of base below the switches |
| vref_startup | VDD VSS PG SENSE HOLDB | one npn13G2 unit sensing node A into a PMOS mirror and rhigh, two inverters that drive HOLDB rail to rail, injection NMOS into PG |
| indigo_vref | VDD VSS VREF TRIM0..TRIM4 | top cell, with route loads (cparasitic) on the nets between blocks |

While HOLDB is low the amplifier's second stage is off and its own sink, biased from its own rhigh, pulls PG low, so the core starts with or without the injection device.

## 4. Results

The table below gives the figures of the present design against the specification's limits, from the whole `signoff run` of each configuration that `make test` made in a clean clone on 2026-12-25 at commit dbc9c22. Rows of signoff/indigo_vref.toml are simulated with vref_core and vref_mirror extracted (Magic, capacitance only) and the amplifier, trim ladder and start-up on their schematics. The two rows of vref_core.toml and vref_mirror.toml take only their own block from its layout, and the derivation row compares the derivation with ngspice on the npn13G2 units alone, with no layout. Rows with samples give the range over 20 fixed-seed mismatch samples at each corner. The trim bench sweeps temperature and supply itself, so the lock judges it at four corners.

| Row (bench) | Limit | typ, 1.20 V, 27 C | slow, 1.08 V, -40 C | fast, 1.32 V, 125 C | fs, 1.08 V, 125 C | fs, 1.08 V, -40 C |
|---|---|---|---|---|---|---|
| VREF before trim, code 16 (vref) | 0.485 to 0.515 V at typ | 0.5027 | - | - | - | - |
| VREF before trim, code 16 (vref) | 0.480 to 0.525 V | 0.5027 | 0.5052 | 0.5011 | 0.4999 | 0.5013 |
| Worst error after trim, 20 samples (trim) | at most 2 %, stretch 1 % | 0.15 to 0.81 | 0.23 to 1.04 | 0.15 to 0.85 | 0.19 to 0.89 | - |
| Box tempco (tempco) | at most 75 ppm/C | 4.1 | 5.7 | 4.1 | 17.6 | 17.6 |
| Box tempco, core alone drawn (vref_core.toml) | at most 75 ppm/C | 3.8 | 5.3 | 3.9 | 18.1 | 18.1 |
| PSRR at 1 kHz, ripple transient (psrr) | at least 40 dB | 53.7 | 43.8 | 50.1 | 43.0 | 45.7 |
| PSRR at 10 MHz (psrr) | at least 25 dB, stretch 35 dB | 53.0 | 52.7 | 53.3 | 52.6 | 51.2 |
| PSRR at 10 MHz, mirror alone drawn (vref_mirror.toml) | at least 25 dB | 53.0 | 52.7 | 53.3 | 52.6 | 51.2 |
| Phase margin (stability) | at least 50 deg | 81.2 | 81.1 | 79.7 | 79.4 | 75.8 |
| Start-up time, 20 samples, worst (startup) | at most 100 us | 4.2 | 8.5 | 2.3 | 2.4 | 4.4 |
| VREF at the end of every start-up run, 20 samples (startup) | 0.480 to 0.525 V | 0.488 to 0.514 | 0.491 to 0.517 | 0.484 to 0.513 | 0.483 to 0.512 | 0.488 to 0.513 |
| Supply current (idd) | at most 40 uA at typ | 26.5 | - | - | - | - |
| Vbe of the derivation against ngspice (derivation) | at most 4 mV | 0.00001 | 0.00002 | 0.00001 | 0.00001 | 0.00001 |
| Model against transistors (model) | at most 2 mV | not built | not built | not built | not built | not built |

The supply current row holds at the typical corner only. The goals of signoff/indigo_vref.toml bound the saturation margin of every device of the signal path (at least 0, least 86 mV, the tail at fs_1p08V_125C), the offset between the core nodes (within 1 mV, at most 0.74 mV), HOLDB at rest (under 5 mV below VDD), VREF at the operating point of the small-signal benches, and the trim ladder's steps, switch Ron, gate current and leakage. Rows not met, and parts not built, are listed in signoff/pending with their reasons. The stretch row of 1 % after trim is missed by one sample at the slow corner (1.04 %). The PSRR row takes a 1 kHz ripple transient from zero. The AC figure beside it depends on how ngspice reaches the operating point, and that finding stands in signoff/pending.

Runs outside CI are recorded as follows. `make crossings` runs each block's shortest bench at the 40 crossings of process, passives, supply and temperature, and its table is doc/crossings.rst. `make mismatch-200` gives the trimmed error over 200 samples, recorded in doc/design_review.rst section 5. `make ladder` gives the trim ladder's steps at three corners, recorded beside RV4 in the same document.

## 5. Layout

The two drawn blocks are shown below, as written by `make png`.

| Cell | Size | Picture |
|---|---|---|
| vref_core | 125.7 x 129.0 um (16209 um2) | doc/vref_core_layout.png |
| vref_mirror | 118.9 x 45.2 um (5378 um2) | doc/vref_mirror_layout.png |

The npn array is a 3 x 3 common centroid of units with the node-A unit at its centre, each unit its nine npn13G2 as a 3 x 3 group, inside a ring of dummy devices. Two substrate tie strips run between unit rows and one below the array, so every N+ area lies within 20 um of a tie. R0, R1A and R1B are interdigitated in one row of equal units with a dummy at each end. The mirror is one row of ten fingers (dummy, OUT A B OUT OUT B A OUT, dummy) under one NWell with a well tie, with Cbyp beside it and the output leg's resistor below.

## 6. Use

The tools needed are ngspice, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module (the machine's $PYTHON_EXE), Python 3 with venv, GNU make and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job runs the derivation and then the whole reference at the typical corner, and prints the sizes and VREF:

    make run

The tests run the unit tests in a virtual environment under build/, draw both layouts, measure LU.b and the wide-metal spacing rules on them, and run `signoff run` on each configuration in signoff/:

    make test

Longer runs outside CI are `make benches` (every bench at the five corners, nominal sample), `make trim-corners`, `make ladder`, `make crossings` and `make mismatch-200`. `make png` redraws the layout pictures.

## 7. Files

| Path | Contents |
|---|---|
| ip/ | the five blocks, the top cell, the design point and the writer of the core's resistor segments |
| layout/ | the layout script of vref_core and vref_mirror and the rule measurement command |
| benches/ | ngspice decks and the command benches derivation.py, trim.py, startup.py, crossings.py and mismatch.py |
| src/indigo_vref/ | VBIC model reader, sizing derivation, trim procedure, start-up figures, rule measurement, crossing tables and the extraction's npn setting |
| tests/ | unit tests, with their inputs and the planted-fault patches in tests/cases/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design failures, crossing table and layout pictures |
