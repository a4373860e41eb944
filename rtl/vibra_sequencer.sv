//==============================================================================
// vibra_sequencer.sv  extraction and inversion sequencer
//==============================================================================

`timescale 1ns / 1ns

module vibra_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       peak,
    input  logic       ov,
    input  logic       pol,
    input  logic       zvs,
    input  logic       zcs,
    input  logic       rci_en,
    input  logic [6:0] inv_len,
    output logic       clkreq,
    output logic       busy,
    output logic       pd_reset,
    output logic       boost,
    output logic       zcs_arm,
    output logic       en_s,
    output logic       en_x1,
    output logic       en_x2,
    output logic       en_pa,
    output logic       en_d1,
    output logic       en_d2
);

  //----------------------------------------------------------------------------
  // States and bounds
  //----------------------------------------------------------------------------

  typedef enum logic [2:0] {
    PARK      = 3'd0,
    WAKE      = 3'd1,
    EXTRACT   = 3'd2,
    TAIL      = 3'd3,
    TRANSFER  = 3'd4,
    FREEWHEEL = 3'd5,
    INVERT    = 3'd6,
    SETTLE    = 3'd7
  } state_t;

  localparam logic [7:0] WAKE_CYCLES      = 8'd3;
  localparam logic [7:0] EXTRACT_BOUND    = 8'd64;
  localparam logic [7:0] TAIL_BOUND       = 8'd64;
  localparam logic [7:0] TRANSFER_BOUND   = 8'd64;
  localparam logic [7:0] FREEWHEEL_CYCLES = 8'd4;
  localparam logic [7:0] SETTLE_CYCLES    = 8'd16;

  state_t     state;
  logic [7:0] count;
  logic       pol_q;
  logic       ov_start;
  logic       zvs_armed;
  logic [1:0] transfer_age;

  //----------------------------------------------------------------------------
  // Input synchronisers
  //----------------------------------------------------------------------------

  logic [1:0] peak_sync, ov_sync, pol_sync, zvs_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      peak_sync <= '0;
      ov_sync   <= '0;
      pol_sync  <= '0;
      zvs_sync  <= '0;
    end else begin
      peak_sync <= {peak_sync[0], peak};
      ov_sync   <= {ov_sync[0], ov};
      pol_sync  <= {pol_sync[0], pol};
      zvs_sync  <= {zvs_sync[0], zvs};
    end
  end

  wire start_peak = peak_sync[1];
  wire start_ov   = ov_sync[1] & rci_en;

  //----------------------------------------------------------------------------
  // Fast ends
  //----------------------------------------------------------------------------

  // ZVS and ZCS move the switches at once through these flags, which are set
  // asynchronously and hold until the state register has caught up. Without the
  // hold, the comparator that opened a path would close it again a few ns later.
  // ZVS is armed only once it has been seen low in the state, because LX1 rests
  // at VSS when EXTRACT starts and stays below VSS for a while after EXTRACT.
  wire tail_mode   = !rci_en || ov_start;
  wire zvs_state   = (state == EXTRACT) || (state == TAIL);
  wire zvs_end_set = zvs && rst_n && zvs_state && zvs_armed;
  wire zcs_end_set = zcs && rst_n && zcs_arm;

  logic zvs_end, zcs_end;
  logic [1:0] zvs_end_sync, zcs_end_sync;

  wire to_xfer    = ((state == EXTRACT) && zvs_end && !tail_mode) || ((state == TAIL) && zvs_end);
  wire xfer_phase = (state == TRANSFER) || to_xfer;

  always_ff @(posedge clk or posedge zvs_end_set) begin
    if (zvs_end_set) zvs_end <= 1'b1;
    else if (!zvs_state) zvs_end <= 1'b0;
    else if (zvs_end_sync[1]) zvs_end <= 1'b0;
  end

  always_ff @(posedge clk or posedge zcs_end_set) begin
    if (zcs_end_set) zcs_end <= 1'b1;
    else if (!xfer_phase) zcs_end <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zvs_end_sync <= '0;
      zcs_end_sync <= '0;
    end else begin
      zvs_end_sync <= {zvs_end_sync[0] & zvs_end, zvs_end};
      zcs_end_sync <= {zcs_end_sync[0] & zcs_end, zcs_end};
    end
  end

  //----------------------------------------------------------------------------
  // State register
  //----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= PARK;
      count      <= '0;
      pol_q      <= 1'b0;
      ov_start   <= 1'b0;
      zvs_armed  <= 1'b0;
    end else begin
      count <= count + 8'd1;
      if (zvs_state && !zvs_sync[1] && !zvs_end) zvs_armed <= 1'b1;
      case (state)
        PARK: begin
          count <= '0;
          if (start_peak || start_ov) begin
            state    <= WAKE;
            pol_q    <= pol_sync[1];
            ov_start <= !start_peak;
          end
        end

        WAKE:
          if (count == WAKE_CYCLES - 8'd1) begin
            state     <= EXTRACT;
            count     <= '0;
            zvs_armed <= 1'b0;
          end

        EXTRACT:
          if (zvs_end_sync[1] && zvs_end) begin
            if (tail_mode) state <= TAIL;
            else state <= TRANSFER;
            count      <= '0;
            zvs_armed  <= 1'b0;
          end else if (count == EXTRACT_BOUND - 8'd1) begin
            state <= FREEWHEEL;
            count <= '0;
          end

        TAIL:
          if (zvs_end_sync[1] && zvs_end) begin
            state <= TRANSFER;
            count <= '0;
          end else if (count == TAIL_BOUND - 8'd1) begin
            state <= FREEWHEEL;
            count <= '0;
          end

        TRANSFER:
          if (zcs_end_sync[1] || count == TRANSFER_BOUND - 8'd1) begin
            state <= FREEWHEEL;
            count <= '0;
          end

        FREEWHEEL:
          if (count == FREEWHEEL_CYCLES - 8'd1) begin
            if (rci_en && !ov_start) state <= INVERT;
            else state <= SETTLE;
            count <= '0;
          end

        // One open cycle on each side of the direct pair, because the pair and
        // MNX1 or MNX2 closed together would short a piezo terminal to VSS.
        INVERT:
          if (count == {1'b0, inv_len} + 8'd1) begin
            state <= SETTLE;
            count <= '0;
          end

        SETTLE:
          if (count == SETTLE_CYCLES - 8'd1) begin
            state <= PARK;
            count <= '0;
          end

        default: state <= PARK;
      endcase
    end
  end

  //----------------------------------------------------------------------------
  // Outputs
  //----------------------------------------------------------------------------

  wire inverting = (state == INVERT) && (count != 8'd0) && (count <= {1'b0, inv_len});
  wire to_tail   = (state == EXTRACT) && zvs_end && tail_mode;
  wire in_tail   = ((state == TAIL) && !zvs_end) || to_tail;
  wire in_xfer   = xfer_phase && !zcs_end;
  wire direct    = in_tail || inverting;

  // ZCS is armed on the second edge after MPA closes, because LX2 still sits at
  // VSS from MNX2 when it closes (ZCS is then true).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) transfer_age <= '0;
    else if (!in_xfer) transfer_age <= '0;
    else if (transfer_age != 2'd2) transfer_age <= transfer_age + 2'd1;
  end

  assign busy     = rst_n && (state != PARK);
  assign clkreq   = rst_n && (peak || (ov && rci_en) || busy);
  assign pd_reset = !rst_n || (state == SETTLE);
  assign boost    = rst_n && ((state == WAKE) || (state == EXTRACT) || (state == TAIL) || (state == TRANSFER));
  assign zcs_arm  = rst_n && (transfer_age == 2'd2);

  // MNX1 follows the whole transfer phase, not MPA. ZCS can trip on its arming
  // edge while the state register still shows EXTRACT or TAIL, and with MNX1
  // following MPA every coil switch would then be open for a cycle.
  assign en_s  = rst_n && (state == EXTRACT) && !zvs_end;
  assign en_x1 = !rst_n || xfer_phase || ((state == FREEWHEEL) || (state == SETTLE) || (state == PARK));
  assign en_x2 = !rst_n || in_tail || ((state == WAKE) || (state == FREEWHEEL) || (state == SETTLE) || (state == PARK))
                 || ((state == EXTRACT) && !zvs_end);
  assign en_pa = rst_n && in_xfer;
  assign en_d1 = rst_n && direct && pol_q;
  assign en_d2 = rst_n && direct && !pol_q;

endmodule
