* noise: output noise at VREF with 20 pF cap_cmim

* ==============================================================================
* noise.sp    Output noise density, rms and contributors at VREF
* ==============================================================================

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* ------------------------------------------------------------------------------
* Supply, code 16 and load
* ------------------------------------------------------------------------------

* AC 1 only names VSUP as the input of the noise analysis
VSUP  SUP  0    DC {vdd} AC 1
RSUP  SUP  VDD  10
VT4   P4   0    DC {vdd}
RT4   P4   T4   1k
RT3   0    T3   1k
RT2   0    T2   1k
RT1   0    T1   1k
RT0   0    T0   1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

* ------------------------------------------------------------------------------
* Seeds of the operating point
* ------------------------------------------------------------------------------

* The control block sets these to the running state before the operating
* point is solved: the nets of the top cell, the amplifier's first stage and
* the bias of its own self-biased loop.
.param seed_vref=0 seed_a=0 seed_b=0 seed_ta=0 seed_tb=0 seed_pg=0 seed_holdb=0
.param seed_nb=0 seed_pb=0 seed_nt=0 seed_nd=0 seed_n1=0
.nodeset v(VREF)={seed_vref} v(xdut.A)={seed_a} v(xdut.B)={seed_b}
.nodeset v(xdut.TA)={seed_ta} v(xdut.TB)={seed_tb} v(xdut.PG)={seed_pg}
.nodeset v(xdut.HOLDB)={seed_holdb} v(xdut.xamp.NB)={seed_nb} v(xdut.xamp.PB)={seed_pb}
.nodeset v(xdut.xamp.NT)={seed_nt} v(xdut.xamp.ND)={seed_nd} v(xdut.xamp.N1)={seed_n1}

.control
* The configuration sets KLU for every bench, and KLU refuses .noise. Sparse
* is selected here before the circuit is set up, and again after the reset
* below, because reset restores the options of the deck.
option sparse

* ------------------------------------------------------------------------------
* Running state
* ------------------------------------------------------------------------------

* Transient from zero with the supply at its full value, run for 1 ms, as in
* the psrr bench. A plain operating point from zero can land on the
* zero-current solution of the self-biased loop.
optran 0 0 0 1u 1m 0
op
set state_vref  = "$&v(VREF)"
set state_a     = "$&v(xdut.A)"
set state_b     = "$&v(xdut.B)"
set state_ta    = "$&v(xdut.TA)"
set state_tb    = "$&v(xdut.TB)"
set state_pg    = "$&v(xdut.PG)"
set state_holdb = "$&v(xdut.HOLDB)"
set state_nb    = "$&v(xdut.xamp.NB)"
set state_pb    = "$&v(xdut.xamp.PB)"
set state_nt    = "$&v(xdut.xamp.NT)"
set state_nd    = "$&v(xdut.xamp.ND)"
set state_n1    = "$&v(xdut.xamp.N1)"
alterparam seed_vref  = $state_vref
alterparam seed_a     = $state_a
alterparam seed_b     = $state_b
alterparam seed_ta    = $state_ta
alterparam seed_tb    = $state_tb
alterparam seed_pg    = $state_pg
alterparam seed_holdb = $state_holdb
alterparam seed_nb    = $state_nb
alterparam seed_pb    = $state_pb
alterparam seed_nt    = $state_nt
alterparam seed_nd    = $state_nd
alterparam seed_n1    = $state_n1

* ------------------------------------------------------------------------------
* Seeded operating point
* ------------------------------------------------------------------------------

* A small-signal analysis after a transient operating point linearises the
* loop wrongly at low frequency (seen in the AC of the psrr bench), so every
* analysis below solves a DC operating point from the nodesets. Source
* stepping and the transient fallback are off. Newton goes first and gmin
* stepping second, because the drawn core's dummy npn13G2, every terminal on
* VSS, keep Newton from converging at most corners. A point more than 1 mV
* (summed over the seeded nets) from the running state is refused.
destroy all
reset
option sparse gminsteps=1 srcsteps=0
optran 1 1 0 0 1m 0
op
let op_shift = abs(v(VREF) - $state_vref) + abs(v(xdut.A) - $state_a) + abs(v(xdut.B) - $state_b) + abs(v(xdut.TA) - $state_ta) + abs(v(xdut.TB) - $state_tb) + abs(v(xdut.PG) - $state_pg) + abs(v(xdut.HOLDB) - $state_holdb) + abs(v(xdut.xamp.NB) - $state_nb) + abs(v(xdut.xamp.PB) - $state_pb) + abs(v(xdut.xamp.NT) - $state_nt) + abs(v(xdut.xamp.ND) - $state_nd) + abs(v(xdut.xamp.N1) - $state_n1)
if op_shift < 1m
  set seeded
  let vref_op = v(VREF)
  print vref_op
end

if $?seeded
  * ----------------------------------------------------------------------------
  * Contributors at 1 kHz
  * ----------------------------------------------------------------------------

  * Every device's share goes to a raw file, because the control language
  * cannot list the vectors of a plot. benches/noise_contributors.py ranks them.
  destroy all
  noise v(VREF) VSUP lin 1 1k 1k 1
  setplot noise1
  set filetype=ascii
  if length(onoise_spectrum) = 1
    write noise_1k.raw
  end

  * ----------------------------------------------------------------------------
  * Density and rms
  * ----------------------------------------------------------------------------

  destroy all
  noise v(VREF) VSUP dec 20 0.1 100k
  setplot noise1
  let freq = real(frequency)
  let density = onoise_spectrum
  * curve for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  wrdata noise_density.txt density
  let points = length(freq)
  let last = points - 1

  * Integral of the density squared over ln f, exact for flicker noise
  let at10 = -1
  let at1k = -1
  let at100k = -1
  let lf_square = 0
  let band_square = 0
  let index = 0
  while index < points
    if abs(ln(freq[index] / 10)) < 1e-6
      let at10 = index
    end
    if abs(ln(freq[index] / 1k)) < 1e-6
      let at1k = index
    end
    if abs(ln(freq[index] / 100k)) < 1e-6
      let at100k = index
    end
    if index < last
      let low = freq[index]
      let high = freq[index + 1]
      let piece = 0.5 * (density[index]^2 * low + density[index + 1]^2 * high) * ln(high / low)
      if high < 10 * (1 + 1e-6)
        let lf_square = lf_square + piece
      end
      if low > 10 * (1 - 1e-6)
        if high < 100k * (1 + 1e-6)
          let band_square = band_square + piece
        end
      end
    end
    let index = index + 1
  end

  if at10 >= 0
    let noise_10_nv = density[at10] * 1e9
    print noise_10_nv
  end
  if at1k >= 0
    let noise_1k_nv = density[at1k] * 1e9
    print noise_1k_nv
  end
  if at100k >= 0
    let noise_100k_nv = density[at100k] * 1e9
    print noise_100k_nv
  end
  * rms only over a sweep that covers the whole band
  if abs(ln(freq[0] / 0.1)) < 1e-6
    if at10 >= 0
      let noise_lf_uvrms = sqrt(lf_square) * 1e6
      print noise_lf_uvrms
    end
  end
  if at10 >= 0
    if at100k >= 0
      let noise_band_uvrms = sqrt(band_square) * 1e6
      print noise_band_uvrms
    end
  end
else
  echo "Error: no operating point within 1 mV of the running state"
end
.endc
.end
