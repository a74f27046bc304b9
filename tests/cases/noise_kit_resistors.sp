* noise_kit_resistors: rppd and rhigh of the kit, each alone on a current source

* ==============================================================================
* noise_kit_resistors.sp    Thermal noise of the kit's poly resistors
* ==============================================================================

.lib cornerRES.lib res_typ
.temp 27

* body on ground, 5 mV across rppd and 16 mV across rhigh
IPPD  0     NPPD  DC 1u   AC 1
XPPD  NPPD  0     0 rppd  w=1u   l=20u
IHIGH 0     NHIGH DC 100n AC 1
XHIGH NHIGH 0     0 rhigh w=0.5u l=50u

.control
option sparse
op
let rppd_ohm  = v(NPPD) / @ippd[dc]
let rhigh_ohm = v(NHIGH) / @ihigh[dc]
print rppd_ohm rhigh_ohm

* 100 kHz, far above the flicker corner of either resistor
destroy all
noise v(NPPD) IPPD lin 1 100k 100k
setplot noise1
let rppd_density = onoise_spectrum
print rppd_density
destroy all
noise v(NHIGH) IHIGH lin 1 100k 100k
setplot noise1
let rhigh_density = onoise_spectrum
print rhigh_density
.endc

.end
