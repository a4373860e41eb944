=======================================
vibra-invert block interfaces
=======================================

1 Conventions
=============

Every block is one SPICE subcircuit in ``cells/``, named as the file. The
storage node VST (2.2 to 3.6 V) is the supply of the core and VSS is ground.
Every device that sees P1, P2, VR, LX1, LX2, VHI, VWS or VST is a
``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5``. Each MOS
carries ad, as, pd and ps (0.29 um diffusion length on each side of a finger),
and long nets carry an estimated wire load as a plain capacitor marked
``wire load``. Designed resistors are ``res_high_po`` and designed capacitors
``cap_mim_m3_1``. No subcircuit of the project is instantiated with ``m=``.
Mirrored copies of a kit device are repeated instances, so that each draws its
own mismatch.

Signal levels are named by their rail, as listed below.

======== ============================= =====================================
level    high                          used for
======== ============================= =====================================
VST      VST                           analog block outputs and enables
VDDL     VDDL (1.45 to 1.8 V)          the sequencer and its interface
VHI      max(VST, VR)                  the detector, the driver of S
======== ============================= =====================================

2 Bias distribution
===================

The bias block hands out gate voltages, not currents. A consumer copies the
unit device that the voltage belongs to and scales by repeating it.

========= ======================================================= ==========
net       unit device                                              current
========= ======================================================= ==========
VBN       nfet_g5v0d10v5 W=2 L=4, source at VSS                    16 nA sink
VBP       pfet_g5v0d10v5 W=2 L=4, source at VST                    16 nA source
IBOOST    pfet_g5v0d10v5 W=2 L=1, source at VST                    0.5 uA source
========= ======================================================= ==========

IBOOST sits at VST (no current) while BOOST is low, and must settle within
2 us of BOOST rising. VBN and VBP are valid once BIAS_OK is high.

3 Analog blocks
===============

The ports of each block are given in the order of its ``.subckt`` line.

vibra_bias
  ``VST VSS VBN VBP BOOST IBOOST BIAS_OK``. BOOST is a VST-level input.
  BIAS_OK is a VST-level output, high once the reference current exceeds
  half of its nominal value.

vibra_nvc
  ``P1 P2 VR VHI VST VSS VBN OV POL``. Cross-coupled rectifier with its pMOS
  wells at VHI. OV (VST level) is high while VR is above the over-voltage knee
  (3.5 to 4.8 V at every corner). POL (VST level) is high while
  V(P1) > V(P2).

vibra_bulksel
  ``VST VR LX1 VHI VWS VSS VBN``. VHI follows max(VST, VR) and never LX1. A
  comparator with hysteresis of a few mV around VST selects the rail, and the
  two selected switches never conduct together. Its bias (one VBN unit from
  VST, four from VR while VR is selected) flows only while VR is above about
  two nMOS thresholds. VWS is the well of S and follows max(VR, LX1).

vibra_peakdet
  ``VR VHI VST VSS VBN VBP RESET PEAK``. Supplied from VHI. RESET (VST level)
  empties the filter and the hold. For about 200 us after RESET falls (the
  hold-off) the filter refills from VR and the hold is preset to the shifted
  input, and PEAK is held low. PEAK (VST level) then rises once the filtered
  VR has fallen about 14 mV below the hold, and only after the hold has risen
  by about 0.45 V from its last valley. Until then a sink of about 8 nA
  pulls the hold down while the input is below it, so the hold follows the
  input into each valley. The block is drawn
  (``make layout``) and simulated from its extracted netlist.

vibra_zvs
  ``LX1 VST VSS IBOOST ZVS``. ZVS (VST level) is high while V(LX1) is below
  VSS, with at most 200 ns of delay. It is low while IBOOST is off.

vibra_zcs
  ``LX2 VST VSS IBOOST ARM ZCS``. ZCS (VST level) is high while ARM is high
  and V(LX2) - V(VST) is below the designed early threshold. It is low while
  ARM is low.

vibra_switches
  ``P1 P2 VR LX1 LX2 VST VHI VWS VDDL VSS READY EN_S EN_X1 EN_X2 EN_PA EN_D1
  EN_D2``. The enables are VDDL-level inputs, READY is a VST-level input.
  While READY is low the drivers hold PARK (MNX1 and MNX2 on, every other
  switch off), whatever the enables say.

vibra_vddl
  ``VST VDDL VBN VBP VSS VFB VOK``. The logic rail, 1.45 to 1.8 V at every
  corner from VST = 2.2 V. VFB is the sense input of the error amplifier
  and is tied to VDDL in the core. VOK (VST level) is high while VDDL is
  about 40 mV or more above the regulator's reference, which the regulator
  holds at every load below the boost cap. VOK does not wait for the
  reference to settle.

vibra_iface
  ``VST VDDL VSS VBN BIAS_OK VOK READY RSTN_L PEAK OV POL ZVS ZCS CLK RCI_EN
  INV_LEN0 ... INV_LEN6 PEAK_L OV_L POL_L ZVS_L ZCS_L CLK_L RCI_L INV_L0 ...
  INV_L6 CLKREQ_L BUSY_L RESET_L BOOST_L ARM_L CLKREQ BUSY PD_RESET BOOST
  ZCS_ARM``. Down shifters from VST to VDDL level (the ``_L`` outputs), up
  shifters from VDDL to VST level, and READY (VST level) with RSTN_L (VDDL
  level). READY rises a delay after BIAS_OK and VOK are both high, and then
  holds until BIAS_OK falls, whatever VOK does. The delay (2 nA into
  0.2 pF up to a Schmitt trigger) also covers the settling of the
  regulator's reference, so VDDL is inside its range as READY rises. While
  READY is low, PD_RESET is high and BOOST and ZCS_ARM are low. Every up
  shifter, here and in vibra_switches, is held with its inputs open until
  READY rises, in the state that the sequencer's reset gives its signal
  (EN_X1 and EN_X2 high, every other enable low).

4 Switches
==========

The switches and the states that close them are listed below. The direct
switches MA and MB connect the piezo terminals to the coil ends.

======== =============== ============================ ======================
enable   switches        path                         states
======== =============== ============================ ======================
EN_S     S               VR to LX1                    EXTRACT
EN_X1    MNX1            LX1 to VSS                   TRANSFER, FREEWHEEL,
                                                      SETTLE, PARK
EN_X2    MNX2            LX2 to VSS                   WAKE, EXTRACT, TAIL,
                                                      FREEWHEEL, SETTLE, PARK
EN_PA    MPA             LX2 to VST (well at VST)     TRANSFER until ZCS
EN_D1    MA1, MB2        P1 to LX1, P2 to LX2         TAIL, INVERT (P1 high)
EN_D2    MA2, MB1        P2 to LX1, P1 to LX2         TAIL, INVERT (P2 high)
======== =============== ============================ ======================

The drivers keep break-before-make between S and MNX1 and between MNX2 and
MPA, so that the sequencer may change both in one edge.

5 Sequencer
===========

The sequencer (``rtl/vibra_sequencer.sv``) runs in the VDDL domain. Its ports
are listed below.

=============== ====== ===================================================
port            dir    function
=============== ====== ===================================================
clk             in     host clock, present only while clkreq is high
rst_n           in     RSTN_L
peak, ov        in     detector and over-voltage, asynchronous
pol             in     polarity, sampled when a conversion starts
zvs, zcs        in     coil comparators, asynchronous
rci_en          in     strap
inv_len[6:0]    in     strap, inversion length in clock cycles
clkreq          out    raised at once by peak (or ov with rci_en)
busy            out    conversion in progress
pd_reset        out    detector and filter reset
boost           out    fast comparator bias
zcs_arm         out    arms the ZCS comparator
en_s ... en_d2  out    switch enables of section 4
=============== ====== ===================================================

A ZVS pulse must end within two clock cycles. A pulse still high on the
third edge after it rose carries its flag into TAIL, which then ends at
once and closes MPA (seen in the sequencer bench with pulses of 2 to 4 us).
The ZVS comparator's pulses last 0.2 to 0.6 us, because MNX1 or the direct
pair clamps LX1 as soon as the next state begins, and the bench's random
pulses are kept under 1.5 us.
