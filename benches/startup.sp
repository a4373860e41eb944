bias reference start-up
*==============================================================================
* startup.sp  bias reference start-up on a supply ramp
*==============================================================================

.param vdd=2.7 tramp=1e-4
.param tsense={tramp+1e-3}
.param tstop={tramp+1.2e-3}
.param tmax={min(tramp/20, 5e-6)}

*------------------------------------------------------------------------------
* Supply and inputs
*------------------------------------------------------------------------------

VSUP SUP 0 PWL(0 0 {tramp} {vdd})
RSUP SUP VST 10
VBST BSRC 0 0
RBST BSRC BOOST 1k

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------

XBIAS VST 0 VBN VBP BOOST IBOOST BIAS_OK vibra_bias

* unit consumer on VBN, drain through the ammeter
VSENSE VST DSENSE 0
XSENSE DSENSE VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* next stages on VBP, IBOOST and BIAS_OK
XLOADP DLOADP VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOADN DLOADP VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOADB 0 IBOOST VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLOADOK BIAS_OK 0 5f

.tran 10n {tstop} 0 {tmax}
.save v(VST) v(VBN) i(VSENSE)
.meas tran i_bias_na find par('i(VSENSE)*1e9') at={tsense}

.end
