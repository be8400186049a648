model_lock: the coupled cores' phase against a known core offset, for the model's lock range
* As benches/cores.sp (both tails from one bench reference, CORE_EN at 5 ns through a bench
* driver, the seed block, 45 fF a tank node), but short: the phase is read over the last 10 ns of
* 40 ns. Core Q's tank nodes carry dcq more and then dcq less, so that the offset that the drawn
* cores have of their own cancels in the difference.
.include ../ip/qvco_cores.sp
.include ../ip/qvco_seed.sp
.include ../ip/tank_inductor.sp
.include bdrv.sp
.param vt=0.6 vbv=0.9 dcq=0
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
CB1 ip 0 45f
CB2 in 0 45f
CB3 qp 0 {45f+dcq}
CB4 qn 0 {45f+dcq}
.option method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach d 3f -3f
  alterparam dcq=$d
  reset
  tran 4p 40n 30n
  wrdata $inputdir/lock_$d v(ip) v(in) v(qp) v(qn)
  destroy all
end
.endc
.end
