*==============================================================================
* board.spice  piezo, coil, storage, clock and straps
*==============================================================================

* External parts of the application circuit, less the storage. INV_LEN is
* strapped to invlen, 68 by default, the half period of CP and L in 1 MHz
* cycles.
.subckt vibra_board P1 P2 LX1 LX2 VST CLK CLKREQ RCI_EN
+ INV0 INV1 INV2 INV3 INV4 INV5 INV6 vp0=2.0 vdd=2.7 rci=0 invlen=68

*------------------------------------------------------------------------------
* Piezo
*------------------------------------------------------------------------------

* The source starts at its trough and the operating point leaves the piezo
* empty, as every extraction does, so each half-wave runs from 0 to 2 VP0.
vpiezo  pz_src P2 sin(0 {vp0} 60 0 0 -90)
cpiezo  pz_src pz_cap 47n
rpiezo  pz_cap P1 10
rleak   P1 P2 20meg

*------------------------------------------------------------------------------
* Coil
*------------------------------------------------------------------------------

lcoil   LX1 lx_mid 10m
rcoil   lx_mid LX2 23
ccoil   LX1 LX2 30p

*------------------------------------------------------------------------------
* Host clock
*------------------------------------------------------------------------------

* The oscillator runs from about 2 us after CLKREQ rises until it falls, and
* is modelled in XSPICE so that it sets no time steps while it is stopped.
aclkreq  [CLKREQ] [request] clock_request
.model clock_request adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+ rise_delay=1n fall_delay=1n
astart   request stop clock_start
.model clock_start d_inverter rise_delay=1n fall_delay=2u
aring    [stop ring] ring_out clock_ring
.model clock_ring d_nor rise_delay=499n fall_delay=499n
aloop    ring_out ring clock_loop
.model clock_loop d_buffer rise_delay=1n fall_delay=1n
aclk     [ring_out] [clk_host] clock_drive
.model clock_drive dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
rclk     clk_host CLK 1k

*------------------------------------------------------------------------------
* Straps
*------------------------------------------------------------------------------

rrci_hi RCI_EN VST {rci > 0.5 ? 1e4 : 1e13}
rrci_lo RCI_EN 0   {rci > 0.5 ? 1e13 : 1e4}
rinv0_hi INV0 VST {floor(invlen / 1) % 2 > 0.5 ? 1e4 : 1e13}
rinv0_lo INV0 0   {floor(invlen / 1) % 2 > 0.5 ? 1e13 : 1e4}
rinv1_hi INV1 VST {floor(invlen / 2) % 2 > 0.5 ? 1e4 : 1e13}
rinv1_lo INV1 0   {floor(invlen / 2) % 2 > 0.5 ? 1e13 : 1e4}
rinv2_hi INV2 VST {floor(invlen / 4) % 2 > 0.5 ? 1e4 : 1e13}
rinv2_lo INV2 0   {floor(invlen / 4) % 2 > 0.5 ? 1e13 : 1e4}
rinv3_hi INV3 VST {floor(invlen / 8) % 2 > 0.5 ? 1e4 : 1e13}
rinv3_lo INV3 0   {floor(invlen / 8) % 2 > 0.5 ? 1e13 : 1e4}
rinv4_hi INV4 VST {floor(invlen / 16) % 2 > 0.5 ? 1e4 : 1e13}
rinv4_lo INV4 0   {floor(invlen / 16) % 2 > 0.5 ? 1e13 : 1e4}
rinv5_hi INV5 VST {floor(invlen / 32) % 2 > 0.5 ? 1e4 : 1e13}
rinv5_lo INV5 0   {floor(invlen / 32) % 2 > 0.5 ? 1e13 : 1e4}
rinv6_hi INV6 VST {floor(invlen / 64) % 2 > 0.5 ? 1e4 : 1e13}
rinv6_lo INV6 0   {floor(invlen / 64) % 2 > 0.5 ? 1e13 : 1e4}

.ends vibra_board
