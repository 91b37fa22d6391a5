* ----------------------------------------------------------------------------
* rig.sp  supply, reference, detector and code drive
* ----------------------------------------------------------------------------
.param code  = 8
.param ileak = 10p

* ---- supply and reference ----
Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Rref  vdd iref 10meg
Cref  vdd iref 1p

* ---- detector ----
Cdet  in 0 50p
Ileak in 0 {ileak}

* ---- code drive ----
Vb5   drive5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vb4   drive4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vb3   drive3 0 {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vb2   drive2 0 {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vb1   drive1 0 {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vb0   drive0 0 {vdd * (floor(code)      - 2 * floor(code / 2))}
Rb5   drive5 code5 100
Rb4   drive4 code4 100
Rb3   drive3 code3 100
Rb2   drive2 code2 100
Rb1   drive1 code1 100
Rb0   drive0 code0 100

* ---- channel and ADC load ----
Xch   in out iref code5 code4 code3 code2 code1 code0 tp pd_rst vdd 0 csa_out sh_out gp_channel
Cadc  out 0 1p
