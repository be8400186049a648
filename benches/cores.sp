cores: the two coupled cores with their tanks, settled phase, drift and lock range at one VTUNE
* Both tails are biased from one bench reference (a unit diode at 50 uA, then an RC into one tail
* line, as in the bias block, whose diode of 1.18 units sets about 15% less tail current).
* CORE_EN rises at 5 ns through a bench CMOS driver; the seed block
* fires the seeds from it. Each tank node carries 45 fF (buffer input and wire) and wire_c, the
* estimate of the drawn core's own wiring; set wire_c = 0 on the extracted core. The deck runs
* twice: as drawn, and with dcq more on each of core Q's tank nodes, a known core offset from
* which the post (qvco.cores_post) reads the lock range.
.include ../ip/qvco_cores.sp
.include ../ip/qvco_seed.sp
.include ../ip/tank_inductor.sp
.include bdrv.sp
.param vt=0.6 vbv=0.9 dcq=0 wire_c=100f
VDD vdd 0 {vdd}
VBEN vben 0 {vdd}
IRB vdd nb 50u
XDB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u
RBT nb nbt 1k
CBT nbt 0 12p
VVB vbs 0 {vbv}
RVB vbs vbvar 20
VTU vtu 0 {vt}
RTU vtu vtune 1k
VEN en0 0 pwl(0 0 5n 0 5.1n {vdd})
XDE en0 coreen vben 0 bdrv
XS vdd 0 coreen seedi seedq qvco_seed
XC vdd 0 ip in qp qn nbt nbt vbvar vtune coreen seedi seedq qvco_cores
XL1 ip vdd tank_inductor
XL2 in vdd tank_inductor
XL3 qp vdd tank_inductor
XL4 qn vdd tank_inductor
CB1 ip 0 {45f+wire_c}
CB2 in 0 {45f+wire_c}
CB3 qp 0 {45f+wire_c+dcq}
CB4 qn 0 {45f+wire_c+dcq}
.option method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn)
.tran 4p 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach d 0 3f
  alterparam dcq=$d
  reset
  run
  wrdata $inputdir/wave_$d v(ip) v(in) v(qp) v(qn)
  destroy all
end
.endc
.end
