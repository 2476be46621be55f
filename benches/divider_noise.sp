* thermal noise of the divider alone at the fb tap (the LDO is not in this bench: not the closed loop's noise)
* VOUT held at 1.0 V by the bench; .noise at fb, 1 kHz, against the thermal noise of the tap's Thevenin resistance
* prints fb_noise_nv (nV/rtHz at 1 kHz; about 87 from a 0.46 MOhm tap at 27 C), tap_kohm (kOhm), fb_dc_v (V)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u

vout vout 0 dc 1.0 ac 0
xdiv vout 0 fb pg pgl divider

* tap resistance probe: 1 A of AC into fb, none at DC
itap 0 fb dc 0 ac 1

.control
set num_threads=1
op
let vfb = v(fb)
echo "fb_dc_v = $&vfb"
ac lin 1 1k 1k
let rtap = mag(v(fb))
noise v(fb) vout lin 1 1k 1k
setplot noise1
let fb_noise_nv = onoise_spectrum * 1e9
echo "fb_noise_nv = $&fb_noise_nv"
setplot ac1
let tap_kohm = rtap / 1k
echo "tap_kohm = $&tap_kohm"
.endc
.end
