//==============================================================================
// vibra_sequencer_cosim.sv  d_cosim wrapper of the sequencer
//==============================================================================

`timescale 1ns / 1ns

// The Icarus shim of d_cosim reports an error whenever ngspice rolls a time
// point back by more than one tick, which rejected steps do by tens of ps.
// A 1 ns precision keeps those rollbacks within one tick.

// One input and one output vector, because d_cosim maps ports by position.
module vibra_sequencer_cosim (
    input  logic [15:0] in_bits,
    output logic [10:0] out_bits
);

  // d_cosim sets the inputs before time 0, and a deck that starts from an
  // operating point has READY high already, so no reset edge would ever reach
  // the registers. The wrapper gives one reset pulse from 1 ns to 2 ns, as the
  // power-up of the real rail does, and then passes the pin.
  logic [1:0] boot = 2'd0;
  initial begin
    #1 boot = 2'd1;
    #1 boot = 2'd2;
  end
  wire rst_n = (boot == 2'd2) ? in_bits[1] : (boot == 2'd0);

  vibra_sequencer sequencer (
      .clk     (in_bits[0]),
      .rst_n   (rst_n),
      .peak    (in_bits[2]),
      .ov      (in_bits[3]),
      .pol     (in_bits[4]),
      .zvs     (in_bits[5]),
      .zcs     (in_bits[6]),
      .rci_en  (in_bits[7]),
      .inv_len (in_bits[14:8]),
      .clkreq  (out_bits[0]),
      .busy    (out_bits[1]),
      .pd_reset(out_bits[2]),
      .boost   (out_bits[3]),
      .zcs_arm (out_bits[4]),
      .en_s    (out_bits[5]),
      .en_x1   (out_bits[6]),
      .en_x2   (out_bits[7]),
      .en_pa   (out_bits[8]),
      .en_d1   (out_bits[9]),
      .en_d2   (out_bits[10])
  );

endmodule
