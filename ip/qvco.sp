* QVCO top level
.include qvco_bias.sp
.include qvco_cores.sp
.include qvco_seed.sp
.include qvco_buf.sp
.include qvco_det.sp
.include tank_inductor.sp

.subckt qvco VDD VSS IREF VTUNE BIAS_EN FAST CORE_EN IP IN QP QN TRIP
* bias, cores and seed
XBIAS VDD VSS IREF BIAS_EN FAST NB_TAIL NB_BUF NB_DET VB_VAR qvco_bias
XCORES VDD VSS IP_T IN_T QP_T QN_T NB_TAIL NB_TAIL VB_VAR VTUNE CORE_EN SEED_I SEED_Q qvco_cores
XSEED VDD VSS CORE_EN SEED_I SEED_Q qvco_seed

* tank inductors, off the drawn core, centre tap at VDD
XLIP IP_T VDD tank_inductor
XLIN IN_T VDD tank_inductor
XLQP QP_T VDD tank_inductor
XLQN QN_T VDD tank_inductor

* one buffer per phase
XBIP VDD VSS IP_T IP NB_BUF qvco_buf
XBIN VDD VSS IN_T IN NB_BUF qvco_buf
XBQP VDD VSS QP_T QP NB_BUF qvco_buf
XBQN VDD VSS QN_T QN NB_BUF qvco_buf

* detector on Q, dummy on I
XDET VDD VSS QP QN IP IN NB_DET TRIP qvco_det

* estimated wire loads
* The tank nodes carry none: the drawn core's own wiring comes with its extracted netlist.
XWOIP IP VSS cparasitic c=10f
XWOIN IN VSS cparasitic c=10f
XWOQP QP VSS cparasitic c=10f
XWOQN QN VSS cparasitic c=10f
XWNTI NB_TAIL VSS cparasitic c=20f
XWNTQ NB_TAIL VSS cparasitic c=20f
XWNB NB_BUF VSS cparasitic c=20f
XWND NB_DET VSS cparasitic c=10f
XWVB VB_VAR VSS cparasitic c=20f
XWVT VTUNE VSS cparasitic c=20f
XWCE CORE_EN VSS cparasitic c=10f
XWSI SEED_I VSS cparasitic c=5f
XWSQ SEED_Q VSS cparasitic c=5f
XWTR TRIP VSS cparasitic c=5f
.ends qvco
