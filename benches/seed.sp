seed: qvco_seed edges into the seed caps, and its power-down current

* Times are read as the first 0.25 ps sample past the level, so a node that never gets there
* reads about 1e12 ps and fails every limit.
.include ../ip/qvco_seed.sp
.include bdrv.sp
.param t_on=2n t_off=6n

* supply the block through its own ammeter
VDD vdd 0 {vdd}
VMS vdd vdds 0

* drive CORE_EN through the bench CMOS driver and the macro's wire load
VCEN cen 0 pwl(0 0 {t_on} 0 {t_on+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)
XDRV cen core_en vdd 0 bdrv
XWCE core_en 0 cparasitic c=10f

XS vdds 0 core_en seed_i seed_q qvco_seed

* load CORE_EN with the cores' enable driver and its switch gates and Ck (bench copy)
XE1P enn core_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XE1N enn core_en 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XE2P ens enn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
XE2N ens enn 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
XMSI 0 ens 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
XMSQ 0 ens 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
XCKI ens 0 cap_cmim w=11u l=11u
XCKQ ens 0 cap_cmim w=11u l=11u

* load each output with its seed cap into a tank stand-in
* The 100 kohm only sets the tank's DC level at VDD (170 ns, far beyond the edges).
XWSI seed_i 0 cparasitic c=5f
XWSQ seed_q 0 cparasitic c=5f
XCSI tank_i seed_i cap_cmim w=7u l=7u
XCSQ tank_q seed_q cap_cmim w=7u l=7u
CTI tank_i 0 1.7p
CTQ tank_q 0 1.7p
RTI tank_i vdd 100k
RTQ tank_q vdd 100k

.option method=gear reltol=1e-4
.save v(vdd) v(ens) v(seed_i) v(seed_q) i(VMS)

.control
set num_threads=1
tran 0.25p 8n
linearize

* read the edges at VDD/2
let vh = v(vdd)[0]/2
let t_i = vecmin(time + (v(seed_i) lt vh))
let t_q = vecmin(time + (v(seed_q) lt vh))
let t_s = vecmin(time + (v(ens) lt vh))
let t_10 = vecmin(time + (v(seed_i) lt 0.2*vh))
let t_90 = vecmin(time + (v(seed_i) lt 1.8*vh))
let seed_delay_ps = 1e12*(t_q - t_i)
let seed_skew_ps = 1e12*(t_i - t_s)
let seed_rise_ps = 1e12*(t_90 - t_10)

* average the power-down current from 0.2 to 1.8 ns, before the CORE_EN edge
let k1 = 800
let k2 = 7200
let ipd_na = 1e9*mean(i(VMS)[k1,k2])

echo "seed_delay_ps = $&seed_delay_ps"
echo "seed_skew_ps = $&seed_skew_ps"
echo "seed_rise_ps = $&seed_rise_ps"
echo "ipd_na = $&ipd_na"
.endc
.end
