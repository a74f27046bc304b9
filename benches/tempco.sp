* tempco: box temperature coefficient of VREF at mid code, -40 to 125 C

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* supply and code 16 through their source resistances
VSUP  SUP 0 PWL(0 0 10u {vdd})
RSUP  SUP VDD 10
VT4   P4 0 PWL(0 0 10u {vdd})
RT4   P4 T4 1k
RT3   0  T3 1k
RT2   0  T2 1k
RT1   0  T1 1k
RT0   0  T0 1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
CL    VREF 0 20p

* Each temperature starts from zero with its own supply ramp, as a power-up
* does, because a DC sweep carries the self-biased loop from one point to the
* next and can follow a state that is no equilibrium. A point that failed or
* has not settled in its last 20 us leaves box_ppm unprinted.
.control
save v(VREF)
set settled = 0
set vmax = -1e9
set vmin = 1e9
set v27 = 0

* curve for the datasheet plots, one line a point
echo temp_c vref_v vref_pp_v > tempco_curve.txt

foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$celsius
  tran 0.2u 200u uic

  * A measure that fails keeps the value set here, so the point is not counted.
  let vnow = 0
  let vmove = 1
  meas tran vnow AVG v(VREF) FROM=180u TO=200u
  meas tran vmove PP v(VREF) FROM=180u TO=200u
  echo $celsius $&vnow $&vmove >> tempco_curve.txt
  if vnow > 0.1 & vmove < 0.5m
    let count = $settled + 1
    set settled = "$&count"
    let high = $vmax
    let low = $vmin
    if vnow > high
      set vmax = "$&vnow"
    end
    if vnow < low
      set vmin = "$&vnow"
    end
    if $celsius = 27
      set v27 = "$&vnow"
    end
  end
  destroy all
end

* every one of the 13 points must have settled
let vref_max = $vmax
let vref_min = $vmin
let vref_27 = $v27
let points = $settled
print vref_max vref_min vref_27 points
if points = 13 & vref_27 > 0.1
  let box_ppm = (vref_max - vref_min) / (vref_27 * 165) * 1e6
  print box_ppm
end
.endc
.end
