* ladder: R3 of vref_trim over the 32 codes, steps, Ron and hot leakage

* ==============================================================================
* ladder.sp    R3 of the trim ladder across codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, test current and trim pins
* ------------------------------------------------------------------------------

VSUP  SUP  0    {vdd}
RSUP  SUP  VDD  10
ITEST 0    VREF 7.5u

VT0   P0   0  0
VT1   P1   0  0
VT2   P2   0  0
VT3   P3   0  0
VT4   P4   0  0
RT0   P0   T0 1k
RT1   P1   T1 1k
RT2   P2   T2 1k
RT3   P3   T3 1k
RT4   P4   T4 1k

XDUT  VREF 0  VDD T0 T1 T2 T3 T4 vref_trim

.control
setplot const
let itest = 7.5u
let vhigh = @vsup[dc]

* per-code results
let vref  = vector(32)*0
let leak  = vector(32)*0
let gate  = vector(32)*0
let drop0 = vector(32)*0
let drop1 = vector(32)*0
let drop2 = vector(32)*0
let drop3 = vector(32)*0
let drop4 = vector(32)*0

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

* An operating point at each code is enough, because the ladder has no
* self-biased state. Leakage is the channel current of an off switch, which
* bypasses its segment. Gate current of an on switch flows down through the
* ladder below it, so it is counted at the switch's lower node.
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  foreach k 0 1 2 3 4
    let level = b$k*vhigh
    alter vt$k dc = $&level
  end

  op

  let leaksum = 0
  let gatesum = 0
  foreach k 0 1 2 3 4
    let up = $k + 1
    let drop = v(xdut.s$&up) - v(xdut.s$k)
    let ids = @n.xdut.xswitch{$k}.nsg13_lv_nmos[ids]
    let igate = @n.xdut.xswitch{$k}.nsg13_lv_nmos[igs] + @n.xdut.xswitch{$k}.nsg13_lv_nmos[igd]
    let leaksum = leaksum + const.b$k*drop*ids/(const.itest - ids)
    let gatesum = gatesum + (1 - const.b$k)*igate*v(xdut.s$k)/const.itest
    let const.drop{$k}[const.code] = drop
  end
  let const.vref[const.code] = v(vref)
  let const.leak[const.code] = 100*leaksum/v(vref)
  let const.gate[const.code] = 100*gatesum/v(vref)

  setplot const
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Steps and span
* ------------------------------------------------------------------------------

let r3 = vref/itest
let r3mid = (r3[15] + r3[16])/2
let lsb = 0.0039*r3mid
let steps = 100*(r3[1,31] - r3[0,30])/r3mid
let r3_mid_kohm = r3mid/1k
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let step_error_pct = vecmax(abs(steps - 0.39))
let span_low_pct = 100*(r3[0]/r3mid - 1)
let span_high_pct = 100*(r3[31]/r3mid - 1)

* ------------------------------------------------------------------------------
* Switch Ron
* ------------------------------------------------------------------------------

* Switch k is read at code 2^k - 1, where its source sits highest, against
* its own segment at code 31.
let ron = vector(5)*0
let code = 1
foreach k 0 1 2 3 4
  let rpar = drop{$k}[code - 1]/itest
  let rseg = drop{$k}[31]/itest
  let ron[$k] = rpar*rseg/(rseg - rpar)
  let code = 2*code
end
let ron_max_ohm = vecmax(ron)
let ron_max_lsb_pct = 100*ron_max_ohm/lsb

* leakage and gate current
let leak_max_pct = vecmax(abs(leak))
let gate_max_pct = vecmax(abs(gate))

print r3_mid_kohm step_min_pct step_max_pct step_error_pct
print span_low_pct span_high_pct ron_max_ohm ron_max_lsb_pct
print leak_max_pct gate_max_pct
.endc

.end
