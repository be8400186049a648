* qvco: stopstart_qvco top level, a power-gated quadrature LO at 3.143 GHz (IHP SG13G2, sg13_lv, 1.2 V).
*   VDD VSS    supply 1.08 to 1.32 V
*   IREF       in   bench reference current, 50 uA into the pin (off in power-down)
*   VTUNE      in   0.1 to 1.1 V; up raises the frequency
*   BIAS_EN    in   logic: bias on (from ENABLE at once)
*   FAST       in   logic: fast-settle of the bias filter, opens on the CORE_EN edge
*   CORE_EN    in   logic: closes the tail switches and fires the seeds
*   IP IN QP QN out LO phases (source-follower outputs, CM ~0.55 V), each into a mixer gate load
*   TRIP       out  logic: Q amplitude above the detector threshold (to the sequencer)
* Wires the leaf blocks. Estimated wire loads (kit cparasitic, which follows the cap corner) stand on
* the schematic's nets: tank nodes 15 fF each (core to inductor and buffer), buffer outputs 10 fF
* (to the detector and the pin), bias and control lines 10 to 20 fF.
.include qvco_bias.sp
.include qvco_cores.sp
.include qvco_seed.sp
.include qvco_buf.sp
.include qvco_det.sp
.include tank_inductor.sp
.subckt qvco VDD VSS IREF VTUNE BIAS_EN FAST CORE_EN IP IN QP QN TRIP
XBIAS VDD VSS IREF BIAS_EN FAST NB_TAIL_I NB_TAIL_Q NB_BUF NB_DET VB_VAR qvco_bias
XCORES VDD VSS IP_T IN_T QP_T QN_T NB_TAIL_I NB_TAIL_Q VB_VAR VTUNE CORE_EN SEED_I SEED_Q qvco_cores
XSEED VDD VSS CORE_EN SEED_I SEED_Q qvco_seed
* tank inductors: off the drawn core, centre tap at VDD
XLIP IP_T VDD tank_inductor
XLIN IN_T VDD tank_inductor
XLQP QP_T VDD tank_inductor
XLQN QN_T VDD tank_inductor
* one source-follower buffer per phase
XBIP VDD VSS IP_T IP NB_BUF qvco_buf
XBIN VDD VSS IN_T IN NB_BUF qvco_buf
XBQP VDD VSS QP_T QP NB_BUF qvco_buf
XBQN VDD VSS QN_T QN NB_BUF qvco_buf
* amplitude detector on Q, matched dummy on I
XDET VDD VSS QP QN IP IN NB_DET TRIP qvco_det
* estimated wire loads
XWTIP IP_T VSS cparasitic c=15f
XWTIN IN_T VSS cparasitic c=15f
XWTQP QP_T VSS cparasitic c=15f
XWTQN QN_T VSS cparasitic c=15f
XWOIP IP VSS cparasitic c=10f
XWOIN IN VSS cparasitic c=10f
XWOQP QP VSS cparasitic c=10f
XWOQN QN VSS cparasitic c=10f
XWNTI NB_TAIL_I VSS cparasitic c=20f
XWNTQ NB_TAIL_Q VSS cparasitic c=20f
XWNB NB_BUF VSS cparasitic c=20f
XWND NB_DET VSS cparasitic c=10f
XWVB VB_VAR VSS cparasitic c=20f
XWVT VTUNE VSS cparasitic c=20f
XWCE CORE_EN VSS cparasitic c=10f
XWSI SEED_I VSS cparasitic c=5f
XWSQ SEED_Q VSS cparasitic c=5f
XWTR TRIP VSS cparasitic c=5f
.ends qvco
