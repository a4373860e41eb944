*==============================================================================
* vibra_peakdet.spice  peak detector with tracking hold and armed comparator
*==============================================================================

*------------------------------------------------------------------------------
* Tracking loop
*------------------------------------------------------------------------------

* The filtered input is shifted down by an nMOS follower before the loop and
* the comparator, so that both run with pMOS pairs and the charger keeps its
* headroom while the filter sits at the supply (VR above VST, up to 4.8 V).
* Both see the same shifted node, so the shift drops out of the detection.
.subckt vibra_peakdet_track INP RS INN HOLD RESET PRESET VHI VSS VBN PBL

* local pMOS bias, 4 nA, referred to the supply of the loop
XMPB   PBL    PBL    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBS1 PBL    VBN    NPB1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBS2 NPB1   VBN    NPB2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBS3 NPB2   VBN    NPB3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBS4 NPB3   VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift, 4 nA
XMF    VHI    INP    RS     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFS1  RS     VBN    NFS1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS2  NFS1   VBN    NFS2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS3  NFS2   VBN    NFS3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS4  NFS3   VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail of two bias units (8 nA) with a 1:1 charger, so that the charger's
* gate NG carries the whole droop current at rest. Its pole then stays above
* the crossover with the drawn wiring on NG, while the loop gain and the
* 8 nA of slew into the hold are those of one unit and a 1:2 charger.
XMT1   TAIL   PBL    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2   TAIL   PBL    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* each side in two halves, drawn ABBA
XMI1A  NA     RS     TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI1B  NA     RS     TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2A  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2B  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Loads and mirrors. The push copy is one unit stronger (5:4), so the hold
* settles about 8 mV below RS and the charger is firmly off once RS turns
* down. In weak inversion each mirror adds its threshold mismatch to the
* tracking offset, so the units are 16 um^2 (w=4 l=4). With 4 um^2 units
* the offset at rest spread 8.8 mV (one sigma, 20 samples at tt), now 4.6.
XMLA1  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA2  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA3  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA4  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB1  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB2  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB3  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB4  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL1  NG     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2  NG     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL3  NG     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL4  NG     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPH1  NC     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPH2  NC     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPH3  NC     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPH4  NC     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPH5  NC     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC   NC     NC     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNG   NG     NC     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charger mirror, 1:1
XMDG   NG     NG     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC    HOLD   NG     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold, 5 pF in four units (the kit's MIM cell stops at 30 um)
XCH1   HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCH2   HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCH3   HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCH4   HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Droop sink of about 70 pA. It sets the charger current, and with it the
* second pole, while the loop rests, and keeps the droop near 15 V/s.
XMD1   HOLD   VBN    ND1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2   ND1    VBN    ND2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3   ND2    VBN    ND3    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4   ND3    VBN    ND4    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5   ND4    VBN    ND5    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6   ND5    VBN    ND6    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7   ND6    VBN    ND7    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8   ND7    VBN    ND8    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD9   ND8    VBN    ND9    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD10  ND9    VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset to VSS while the conversion settles
XMRH   HOLD   RESET  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preset to the shifted input during the hold-off. The follower pulls the
* hold up to RS within microseconds, where the charger alone would take
* hundreds, so the hold is released at the input and not below it.
XMPS   HOLD   PRESET RS     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vibra_peakdet_track

*------------------------------------------------------------------------------
* Hysteretic comparator
*------------------------------------------------------------------------------

* OUT (supply level) rises once INP has fallen below INN by 15 mV (10 mV with
* the inputs 1 V under the supply) and falls again between -1 and -5 mV. The
* pair ratio 5:6 sets the centre and the cross-coupled loads (9:8) the
* hysteresis. The release below zero lets the comparator clear while the hold
* tracks 8 mV under the input. The units were doubled in area to bring the
* trip spread to 2.6 mV (one sigma, 20 samples at tt) from 3.5 mV.
.subckt vibra_peakdet_comp INP INN OUT VHI VSS PBL VBN

* tail and input pair
* The tail is twice the bias unit (8 nA), because the comparator's delay
* after the peak is most of the detector's lag at 0.8 V.
XMT    TAIL   PBL    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP1  NA     INP    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP2  NA     INP    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP3  NA     INP    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP4  NA     INP    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP5  NA     INP    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN3  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN4  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN5  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN6  NB     INN    TAIL   TAIL  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode and cross-coupled loads
XMDA1  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA2  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA3  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA4  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA5  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA6  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA7  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA8  NA     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB1  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB2  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB3  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB4  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB5  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB6  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB7  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB8  NB     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA1  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA2  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA3  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA4  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA5  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA6  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA7  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA8  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA9  NA     NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB1  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB2  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB3  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB4  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB5  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB6  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB7  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB8  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB9  NB     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
XMOA1  NO     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA2  NO     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA3  NO     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA4  NO     NA     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB1  OUT    NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB2  OUT    NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB3  OUT    NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB4  OUT    NB     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP   NO     NO     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOO   OUT    NO     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Holds OUT low while the comparator has no supply.
XMK1   OUT    VBN    NK1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2   NK1    VBN    NK2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3   NK2    VBN    NK3    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4   NK3    VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vibra_peakdet_comp

*------------------------------------------------------------------------------
* Peak detector
*------------------------------------------------------------------------------

.subckt vibra_peakdet VR VHI VST VSS VBN VBP RESET PEAK

* RC filter, 3.2 Mohm and 9.8 pF (5 kHz), in 32 straight segments and
* eight capacitor units of the drawn array
* The filter is emptied with the hold during RESET and refills from VR in
* the hold-off (six time constants), so the detector is released at the
* level VR really has (the inverted residual with RCI on) and not at 0 V.
* Left charged, the filter capacitor pulled the floating VR back up to
* 0.9 V after an extraction with RCI off, and the next peak at 0.8 V then
* rose too little above that to arm the detector.
XRF1   VR     NF1    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF2   NF1    NF2    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF3   NF2    NF3    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF4   NF3    NF4    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF5   NF4    NF5    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF6   NF5    NF6    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF7   NF6    NF7    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF8   NF7    NF8    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF9   NF8    NF9    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF10  NF9    NF10   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF11  NF10   NF11   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF12  NF11   NF12   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF13  NF12   NF13   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF14  NF13   NF14   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF15  NF14   NF15   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF16  NF15   NF16   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF17  NF16   NF17   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF18  NF17   NF18   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF19  NF18   NF19   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF20  NF19   NF20   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF21  NF20   NF21   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF22  NF21   NF22   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF23  NF22   NF23   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF24  NF23   NF24   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF25  NF24   NF25   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF26  NF25   NF26   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF27  NF26   NF27   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF28  NF27   NF28   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF29  NF28   NF29   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF30  NF29   NF30   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF31  NF30   NF31   VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XRF32  NF31   VRF    VSS    sky130_fd_pr__res_high_po w=0.35 l=106
XCF1   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF2   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF3   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF4   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF5   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF6   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF7   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF8   VRF    VSS    sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XMRF   VRF    RESET  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Local supply VPD = max(VHI, VR). The selectors of VHI leave a dead zone of
* one pMOS threshold around VST in which VHI sags below VR, and the loop and
* comparator need their supply at or above the filter. A common-gate
* comparator, free of that threshold, picks the higher rail instead.
XMPR   NPG    NPG    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRS1 NPG    VBN    NPR1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRS2 NPR1   VBN    NPR2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRS3 NPR2   VBN    NPR3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRS4 NPR3   VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC   NPC    NPG    VR     VR    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCS1 NPC    VBN    NPS1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCS2 NPS1   VBN    NPS2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCS3 NPS2   VBN    NPS3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCS4 NPS3   VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channels hold the crowbar current while VR crosses VHI slowly
XMPI1  NPB1   NPC    VPD    VPD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI1  NPB1   NPC    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2  NPB2   NPB1   VPD    VPD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI2  NPB2   NPB1   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSR  VPD    NPB1   VR     VPD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSH  VPD    NPB2   VHI    VPD   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPD1  VPD    VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCPD2  VPD    VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCPD3  VPD    VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCPD4  VPD    VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* loop and comparator
XTRACK VRF    RS     HOLD   HOLD   RESET  PRESET VPD    VSS    VBN    PBL    vibra_peakdet_track
XCOMP  RS     HOLD   BELH   VPD    VSS    PBL    VBN    vibra_peakdet_comp

* VPD to VST level, BELN low while the filter is below the hold
XMBP1  BELN   BELH   VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1  BELN   BELH   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2  BEL    BELN   VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2  BEL    BELN   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold-off
* TIMER is emptied by RESET and refilled by a 4 nA copy of the bias, so
* HOLDOFF stays high for about 200 us after RESET falls (0.6 pF to half
* of VST). That is six filter time constants, so the filter has settled
* on VR before the detector is armed again. The inverter on TIMER is long
* because TIMER crosses its threshold on nA.
XMTU1  TIMER  VBP    NTU1   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTU2  NTU1   VBP    NTU2   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTU3  NTU2   VBP    NTU3   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTU4  NTU3   VBP    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTR   TIMER  RESET  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT    TIMER  VSS    sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XMTIP  TIMERB TIMER  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTIN  TIMERB TIMER  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLDN = NOR(RESET, TIMERB), low for RESET and the hold-off
XMH1P  NH1    RESET  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH2P  HOLDN  TIMERB NH1    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH1N  HOLDN  RESET  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2N  HOLDN  TIMERB VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3P  HOLDOFF HOLDN VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3N  HOLDOFF HOLDN VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PRESET = NOR(RESET, HOLDN), the hold-off after RESET has fallen
XMP1P  NP1    RESET  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2P  PRESET HOLDN  NP1    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1N  PRESET RESET  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2N  PRESET HOLDN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Step detector
* RISE is the hold's rise since the hold-off ended, through CA onto a node
* held at VSS until then, so the detector arms on a step relative to the
* level it was released at and not on an absolute level. STEP rises once
* the hold has risen by about 0.45 V, the threshold of MSD. The second
* stage sharpens the slow edge and is off in idle.
XCA    HOLD   RISE   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMRR   RISE   HOLDOFF VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD   XS     RISE   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSU1  XS     VBP    NSU1   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU2  NSU1   VBP    NSU2   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU3  NSU2   VBP    NSU3   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU4  NSU3   VBP    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP   STEP   XS     VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1  STEP   VBN    NSN1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2  NSN1   VBN    NSN2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3  NSN2   VBN    NSN3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4  NSN3   VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Valley reference
* While the detector is not armed and the input is below the hold, a sink
* of half a bias unit (about 8 nA) pulls the hold down (about 1.6 V/ms, above
* the 0.75 V/ms of the fastest input) and RISE is kept at VSS, so the hold follows the input into each
* valley and the step is counted from there, not from the level at release.
* Without it a detector released near the top of a steady swing (power-up
* with the piezo already vibrating, or a residual of the wrong sign) never
* saw a rise of 0.45 V again and stayed silent. The sink is off whenever the input rises or STEP is high, so neither the
* tracking nor the held peak sees it. A switch from the hold to RS in place
* of the sink put the comparator in a loop around its own inputs, which
* chattered. VALLEY = BEL and not STEP and not the hold-off. The inverter on
* STEP is long because STEP falls on nA.
XMVSP  STEPN  STEP   VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVSN  STEPN  STEP   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV1P  VALN   BEL    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2P  VALN   STEPN  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV3P  VALN   HOLDN  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV1N  VALN   BEL    NV1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2N  NV1    STEPN  NV2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV3N  NV2    HOLDN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVOP  VALLEY VALN   VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVON  VALLEY VALN   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRV   RISE   VALLEY VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVW   HOLD   VALLEY NVK    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVK   NVK    VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PEAK = STEP and BEL and not the hold-off
* STEP can only rise while the hold follows a rising input, which keeps BEL
* low, so no latch is needed to arm the comparator. A latch was tried and
* left: where the simulator stepped over the end of the hold-off in one
* point, it settled in its armed state. HOLDN takes PEAK down at once when
* RESET rises, because STEP falls on nA and takes about 30 us, longer than
* SETTLE, and a PEAK still high then starts a second conversion.
XMG8P  PEAKN  STEP   VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG9P  PEAKN  BEL    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG10P PEAKN  HOLDN  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG8N  PEAKN  STEP   NG8    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG9N  NG8    BEL    NG9    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG10N NG9    HOLDN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGOP  PEAK   PEAKN  VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGON  PEAK   PEAKN  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vibra_peakdet
