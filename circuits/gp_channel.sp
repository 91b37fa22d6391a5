* ----------------------------------------------------------------------------
* gp_channel.sp  analog readout channel, top level
* ----------------------------------------------------------------------------
.subckt gp_channel in out iref code5 code4 code3 code2 code1 code0 tp pd_rst vdd vss
+ csa_out sh_out
Xbias   iref ib_csa ib_pd ib_dac vref vtp vdd vss gp_bias
Xcsa    in csa_out tp vtp ib_csa vdd vss gp_csa
Xdac    ib_dac code5 code4 code3 code2 code1 code0 idac vdd vss gp_dac
Xshaper csa_out sh_out idac vref vdd vss gp_shaper
Xpd     sh_out out pd_rst ib_pd vref vdd vss gp_pd

* ---- wire-load estimates ----
CW1 csa_out vss 20f
CW2 sh_out  vss 20f
CW3 idac    vss 20f
.ends gp_channel
