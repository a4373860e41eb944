vibra-invert model bench, ZCS comparator noise

*==============================================================================
* noise_zcs.sp  ZCS comparator noise at its trip point
*==============================================================================

* The comparator is armed with the boost current on, as in TRANSFER, and its
* input is the drop across MPA. A bisection of the drop finds the static trip,
* where the inverter after B sits at mid-supply, and the gain and the noise
* from the drop to B are taken there.
.param vdd=2.7

*------------------------------------------------------------------------------
* Storage, bias and arming
*------------------------------------------------------------------------------

VSTORE VSRC   0      {vdd}
RSTORE VSRC   VST    0.5
CSTORE VST    0      22u

XBIAS  VST    0      VBN    VBP    BOOST  IBOOST BIAS_OK vibra_bias
COK    BIAS_OK 0     5f
VBST   BOOST  0      {vdd}
VARM   ARM    0      {vdd}

*------------------------------------------------------------------------------
* Drop across MPA and the comparator
*------------------------------------------------------------------------------

* RPA stands for MPA closed (8 to 11 ohm in the convert deck). The switch
* itself is left out, so that no kit switch model adds its noise.
VDROP  LXS    VST    dc 20m ac 1
RPA    LXS    LX2    10

XZCS   LX2    VST    0      IBOOST ARM    ZCS    vibra_zcs
CZCS   ZCS    0      5f

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* KLU breaks .noise, so the sparse solver is used.
.options sparse

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* Static trip by bisection of the drop, where the inverter after B reads
* mid-supply. A DC sweep needs gmin stepping at most points under the HSPICE
* compatibility that the bench runs with, at forty times the cost.
op
let half = v(vst) / 2
set half = "$&half"
set high = 20m
set low = 0
alter vdrop dc = $low
op
let level = v(xzcs.c)
set level = "$&level"
alter vdrop dc = $high
op
set found = 0
if $level > $half and v(xzcs.c) < $half
  set found = 1
end
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdrop dc = $middle
  op
  if v(xzcs.c) > $half
    set low = $middle
  else
    set high = $middle
  end
end

* Without a trip no table is written, and the bench fails.
if $found eq 1
  let trip = ($low + $high) / 2
  echo "ZCS static trip $&trip V"
  alter vdrop dc = $&trip
  ac dec 20 0.1 1g
  let gain = mag(v(xzcs.b))
  wrdata zcs_ac.dat gain
  noise v(xzcs.b) vdrop dec 20 0.1 1g 1
  print all > zcs_parts.txt
  setplot previous
  wrdata zcs_noise.dat inoise_spectrum onoise_spectrum
end
.endc
.end
