* psrr: supply rejection at VREF with 20 pF cap_cmim

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* supply with its AC drive and 1 kHz ripple, and code 16, through their
* source resistances
VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10
VT4   P4   0    DC {vdd}
RT4   P4   T4   1k
RT3   0    T3   1k
RT2   0    T2   1k
RT1   0    T1   1k
RT0   0    T0   1k

XDUT  VDD 0 VREF T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

.control
save v(VREF) v(VDD)

* Operating point by a transient from zero with the supply at its full value,
* run for 1 ms. Newton, gmin and source stepping are skipped because the
* self-biased loop also has a zero-current solution, and ngspice's own
* fallback lands in an arbitrary state. VREF there is printed so a wrong
* state shows.
optran 0 0 0 1u 1m 0
op
let vref_op = v(VREF)
print vref_op

* AC rejection
ac dec 20 10 100Meg
let rejection = -db(v(VREF) / v(VDD))
* curve for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.txt rejection
meas ac psrr_1k_ac_db FIND rejection AT=1k
meas ac psrr_10m_db FIND rejection AT=10Meg

* worst rejection over the sweep and its frequency
let psrr_worst_db = rejection[0]
let psrr_worst_hz = real(frequency[0])
let index = 1
while index < length(rejection)
  if rejection[index] < psrr_worst_db
    let psrr_worst_db = rejection[index]
    let psrr_worst_hz = real(frequency[index])
  end
  let index = index + 1
end
print psrr_worst_db psrr_worst_hz
set ac_1k = "$&psrr_1k_ac_db"
destroy all

* 1 kHz ripple of 10 mV from 400 us, two whole periods, read by its in-phase
* and quadrature parts so that the DC level drops out. The run starts from
* zero (uic) with the supply switched on, so it does not rest on the
* operating point above.
tran 0.5u 2.4m 0 0.5u uic
let phase = 2 * pi * 1k * (time - 400u)
let ref_sin = v(VREF) * sin(phase)
let ref_cos = v(VREF) * cos(phase)
let sup_sin = v(VDD) * sin(phase)
let sup_cos = v(VDD) * cos(phase)
meas tran ref_s INTEG ref_sin FROM=400u TO=2.4m
meas tran ref_c INTEG ref_cos FROM=400u TO=2.4m
meas tran sup_s INTEG sup_sin FROM=400u TO=2.4m
meas tran sup_c INTEG sup_cos FROM=400u TO=2.4m
let psrr_1k_tran_db = 20 * log10(sqrt(sup_s^2 + sup_c^2) / sqrt(ref_s^2 + ref_c^2))
print psrr_1k_tran_db

* The ripple figure is judged. The AC figure at 1 kHz rests on the loop gain
* at the operating point, which ngspice may reach in another state than a
* power-up does, so their gap is printed.
let ac_1k = $ac_1k
let psrr_1k_db = psrr_1k_tran_db
let psrr_1k_gap_db = abs(ac_1k - psrr_1k_tran_db)
print psrr_1k_db psrr_1k_gap_db
.endc
.end
