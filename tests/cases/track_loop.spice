* track_loop.spice  two-pole loop of known phase margin for the track bench
*
* Stands in for the bias, the bulk selector and the detector. The hold is an
* integrator (1 nF) fed through a pole at p2, so T(s) = gm/(s C (1 + s/p2))
* and the hold rests 10 mV below the shifted input. The values are set by
* the test with .param lines ahead of this file.

.subckt vibra_bias VST VSS VBN VBP BOOST IBOOST BIAS_OK
RBN    VBN    VSS    1meg
RBP    VBP    VST    1meg
RBO    BOOST  VSS    1meg
RBI    IBOOST VSS    1meg
RBK    BIAS_OK VST   1meg
.ends vibra_bias

.subckt vibra_bulksel VST VR LX1 VHI VWS VSS VBN
RHI    VHI    VST    1
RWS    VWS    VR     1
.ends vibra_bulksel

.subckt vibra_peakdet VR VHI VST VSS VBN VBP RESET PEAK
EVRF   vrf    VSS    VR     VSS    1
ERS    rs     VSS    vrf    VSS    1
EOFS   rsm    shift  rs     VSS    1
VOFS   shift  VSS    -0.01
GOTA   VSS    ng     rsm    hold   {gm_loop}
RNG    ng     VSS    1
CNG    ng     VSS    {c_pole}
GCHG   VSS    hold   ng     VSS    1
CH     hold   VSS    1n
RLEAK  hold   VSS    1e15
RTIMER timer  VST    1
RPRE   preset VSS    {r_preset}
RPREH  preset VST    {r_preset_high}
RVAL   valley VSS    1
RPEAK  PEAK   VSS    1meg
.ends vibra_peakdet
