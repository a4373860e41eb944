//==============================================================================
// vibra_sequencer_tb.sv  self-checking bench of the sequencer
//==============================================================================

`timescale 1ns / 1ps

module vibra_sequencer_tb;

  logic       clk = 0, rst_n;
  logic       peak = 0, ov = 0, pol = 1, zvs = 0, zcs = 0, rci_en = 0;
  logic [6:0] inv_len = 7'd68;
  logic       clkreq, busy, pd_reset, boost, zcs_arm;
  logic       en_s, en_x1, en_x2, en_pa, en_d1, en_d2;

  integer failures = 0;
  integer checks = 0;
  integer comparisons = 0;

  vibra_sequencer dut (.*);

  wire [10:0] outputs = {clkreq, busy, pd_reset, boost, zcs_arm, en_s, en_x1, en_x2, en_pa, en_d1, en_d2};

  //----------------------------------------------------------------------------
  // Host clock
  //----------------------------------------------------------------------------

  // Starts 2 us after clkreq rises and stops when it falls, as the host does.
  // Edges fall half a ns off the whole-ns grid of every stimulus, so that no
  // input ever changes in the same time step as a clock edge.
  logic clock_on = 0;
  logic clock_forced = 0;
  always @(posedge clkreq) begin
    #2000;
    if (clkreq) clock_on = 1;
  end
  always @(negedge clkreq) clock_on = 0;
  initial begin
    #0.5;
    forever #500 if (clock_on || clock_forced) clk = !clk; else clk = 0;
  end

  // Back onto the whole-ns grid after waiting on an output
  task automatic to_grid();
    #(1.0 - ($realtime - $floor($realtime)));
  endtask

  //----------------------------------------------------------------------------
  // Failure log
  //----------------------------------------------------------------------------

  localparam integer PRINTED_FAILURES = 40;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTED_FAILURES) $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
    if (failures == PRINTED_FAILURES) $display("further failures are counted, not printed");
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) fail(what);
  endtask

  //----------------------------------------------------------------------------
  // Reference model
  //----------------------------------------------------------------------------

  typedef enum {PARK, WAKE, EXTRACT, TAIL, TRANSFER, FREEWHEEL, INVERT, SETTLE} phase_t;

  // Cycles in each state: a fixed length, or the bound of a state that waits
  localparam integer WAKE_LENGTH      = 3;
  localparam integer EXTRACT_LIMIT    = 64;
  localparam integer TAIL_LIMIT       = 64;
  localparam integer TRANSFER_LIMIT   = 64;
  localparam integer FREEWHEEL_LENGTH = 4;
  localparam integer SETTLE_LENGTH    = 16;

  // Synchronised inputs are the samples taken two edges before.
  phase_t     model_phase = PARK;
  integer     model_edges = 0;
  logic [1:0] model_peak = 0, model_ov = 0, model_pol = 0, model_zvs = 0;
  logic       model_pol_held = 0, model_by_ov = 0;

  // ZVS and ZCS set their flags at once, and a flag still set on the third
  // edge after it rose moves the state. ZVS counts only once it has been seen
  // low in the state.
  logic       model_zvs_ready = 0, model_zvs_flag = 0, model_zcs_flag = 0;
  integer     model_zvs_run = 0, model_zcs_run = 0, model_mpa_edges = 0;

  localparam logic [10:0] RESET_OUTPUTS = 11'b001_00_0110_00;

  function automatic logic zvs_watched(input phase_t phase);
    return phase == EXTRACT || phase == TAIL;
  endfunction

  function automatic logic tail_mode();
    return !rci_en || model_by_ov;
  endfunction

  function automatic phase_t after_extract();
    if (tail_mode()) return TAIL;
    return TRANSFER;
  endfunction

  function automatic phase_t after_freewheel();
    if (rci_en && !model_by_ov) return INVERT;
    return SETTLE;
  endfunction

  // The flags move the switches on before the state register follows.
  function automatic phase_t switch_phase();
    if (model_zvs_flag && model_phase == EXTRACT) return after_extract();
    if (model_zvs_flag && model_phase == TAIL) return TRANSFER;
    return model_phase;
  endfunction

  function automatic logic [10:0] model_outputs();
    logic s, x1, x2, pa, direct;
    logic request, in_conversion, detector_reset, bias, arm;

    if (rst_n !== 1'b1) return RESET_OUTPUTS;

    // Switch table
    {s, x1, x2, pa, direct} = 5'b00000;
    case (switch_phase())
      PARK, FREEWHEEL, SETTLE: {x1, x2} = 2'b11;
      WAKE:                    x2 = 1;
      EXTRACT:                 {s, x2} = 2'b11;
      TAIL:                    {direct, x2} = 2'b11;
      TRANSFER:                {x1, pa} = {1'b1, !model_zcs_flag};
      INVERT:                  direct = (model_edges >= 1) && (model_edges <= inv_len);
    endcase

    in_conversion  = model_phase != PARK;
    request        = peak || (ov && rci_en) || in_conversion;
    detector_reset = model_phase == SETTLE;
    bias           = zvs_watched(model_phase) || model_phase == WAKE || model_phase == TRANSFER;
    arm            = model_mpa_edges >= 2;

    return {request, in_conversion, detector_reset, bias, arm, s, x1, x2, pa,
            direct && model_pol_held, direct && !model_pol_held};
  endfunction

  task automatic model_reset();
    model_phase     = PARK;
    model_edges     = 0;
    model_peak      = 0;
    model_ov        = 0;
    model_pol       = 0;
    model_zvs       = 0;
    model_pol_held  = 0;
    model_by_ov     = 0;
    model_zvs_ready = 0;
    model_zvs_flag  = 0;
    model_zcs_flag  = 0;
    model_zvs_run   = 0;
    model_zcs_run   = 0;
    model_mpa_edges = 0;
  endtask

  task automatic model_async();
    if (rst_n === 1'b1) begin
      if (zvs && zvs_watched(model_phase) && model_zvs_ready) model_zvs_flag = 1;
      if (zcs && model_mpa_edges >= 2) model_zcs_flag = 1;
    end
  endtask

  // Coverage of the random run
  logic   covering = 0;
  integer moves [0:7][0:7];
  integer starts_by_ov = 0, ov_ignored = 0, transfer_by_zcs = 0, transfer_timeouts = 0;
  integer inversions_0 = 0, inversions_127 = 0, zvs_unarmed = 0, zcs_unarmed = 0;
  integer resets_in_conversion = 0;

  task automatic model_edge();
    phase_t next;
    integer edges;
    logic   zvs_phase, in_transfer, mpa_closed, zvs_done, zcs_done, zvs_set, zcs_set;
    logic [10:0] present;

    present     = model_outputs();
    next        = model_phase;
    edges       = model_edges + 1;
    zvs_phase   = zvs_watched(model_phase);
    in_transfer = switch_phase() == TRANSFER;
    mpa_closed  = present[2];
    zvs_done    = model_zvs_flag && model_zvs_run >= 2;
    zcs_done    = model_zcs_run >= 2;
    zvs_set     = zvs && zvs_phase && model_zvs_ready;
    zcs_set     = zcs && model_mpa_edges >= 2;

    // Next state
    case (model_phase)
      PARK:
        if (model_peak[1] || (model_ov[1] && rci_en)) begin
          next           = WAKE;
          model_pol_held = model_pol[1];
          model_by_ov    = !model_peak[1];
        end
      WAKE:      if (edges == WAKE_LENGTH) next = EXTRACT;
      EXTRACT:   if (zvs_done) next = after_extract();
                 else if (edges == EXTRACT_LIMIT) next = FREEWHEEL;
      TAIL:      if (zvs_done) next = TRANSFER;
                 else if (edges == TAIL_LIMIT) next = FREEWHEEL;
      TRANSFER:  if (zcs_done || edges == TRANSFER_LIMIT) next = FREEWHEEL;
      FREEWHEEL: if (edges == FREEWHEEL_LENGTH) next = after_freewheel();
      INVERT:    if (edges == inv_len + 2) next = SETTLE;
      SETTLE:    if (edges == SETTLE_LENGTH) next = PARK;
    endcase

    if (covering) begin
      if (next != model_phase) moves[model_phase][next]++;
      if (model_phase == PARK && next == WAKE && model_by_ov) starts_by_ov++;
      if (model_phase == PARK && model_ov[1] && !model_peak[1] && !rci_en) ov_ignored++;
      if (model_phase == TRANSFER && next == FREEWHEEL) begin
        if (zcs_done) transfer_by_zcs++;
        else transfer_timeouts++;
      end
      if (model_phase == INVERT && next == SETTLE && inv_len == 0) inversions_0++;
      if (model_phase == INVERT && next == SETTLE && inv_len == 127) inversions_127++;
    end

    // ZVS arms anew in EXTRACT and in TAIL
    if (zvs_phase && !model_zvs[1] && !model_zvs_flag) model_zvs_ready = 1;
    if (next != model_phase && zvs_watched(next)) model_zvs_ready = 0;

    // Flags and their runs
    model_zvs_run = model_zvs_flag ? ((model_zvs_run < 2) ? model_zvs_run + 1 : 2) : 0;
    if (zvs_set) model_zvs_flag = 1;
    else if (!zvs_phase || zvs_done) model_zvs_flag = 0;

    model_zcs_run = model_zcs_flag ? ((model_zcs_run < 2) ? model_zcs_run + 1 : 2) : 0;
    if (zcs_set) model_zcs_flag = 1;
    else if (!in_transfer) model_zcs_flag = 0;

    model_mpa_edges = mpa_closed ? ((model_mpa_edges < 2) ? model_mpa_edges + 1 : 2) : 0;

    // Input samples
    model_peak = {model_peak[0], peak};
    model_ov   = {model_ov[0], ov};
    model_pol  = {model_pol[0], pol};
    model_zvs  = {model_zvs[0], zvs};

    if (next != model_phase) begin
      model_phase = next;
      model_edges = 0;
    end else begin
      model_edges = edges;
    end

    model_async();
  endtask

  always @(posedge clk) if (rst_n === 1'b1) model_edge();
  always @(rst_n) if (rst_n === 1'b0) model_reset();
  always @(zvs, zcs) begin
    if (covering && zvs && zvs_watched(model_phase) && !model_zvs_ready) zvs_unarmed++;
    if (covering && zcs && (model_outputs() & 11'b000_00_0001_00) && model_mpa_edges < 2) zcs_unarmed++;
    model_async();
  end

  //----------------------------------------------------------------------------
  // Comparison with the model
  //----------------------------------------------------------------------------

  function automatic string output_name(input integer bit_index);
    case (bit_index)
      10: return "clkreq";
      9:  return "busy";
      8:  return "pd_reset";
      7:  return "boost";
      6:  return "zcs_arm";
      5:  return "en_s";
      4:  return "en_x1";
      3:  return "en_x2";
      2:  return "en_pa";
      1:  return "en_d1";
      default: return "en_d2";
    endcase
  endfunction

  task automatic compare();
    logic [10:0] expected;
    string       wrong;

    expected = model_outputs();
    comparisons++;
    if ($isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
    else if (outputs !== expected) begin
      wrong = "";
      for (int bit_index = 10; bit_index >= 0; bit_index--)
        if (outputs[bit_index] !== expected[bit_index])
          wrong = {wrong, " ", output_name(bit_index)};
      fail($sformatf("outputs %b, model %b (%s) in %s, cycle %0d",
                     outputs, expected, wrong.substr(1, wrong.len() - 1), model_phase.name(), model_edges));
    end
  endtask

  // Sampled 0.2 ns after an event, when the zero-delay RTL has settled
  always @(posedge clk, negedge clk, peak, ov, pol, zvs, zcs, rci_en, inv_len, rst_n, outputs)
    if (rst_n !== 1'bx) begin
      #0.2;
      compare();
    end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      #0.2;
      if (model_phase.name() != dut.state.name())
        fail($sformatf("state %s, model %s", dut.state.name(), model_phase.name()));
    end

  //----------------------------------------------------------------------------
  // Switch pairs
  //----------------------------------------------------------------------------

  wire direct = en_d1 || en_d2;

  // Pairs that must never close together, sampled 0.1 ns after a change so
  // that zero-delay ordering of the RTL does not count.
  always @(en_s, en_x1, en_x2, en_pa, en_d1, en_d2, rst_n) begin
    #0.1;
    if (rst_n) begin
      if (en_s && en_x1) fail("S with MNX1");
      if (en_x2 && en_pa) fail("MNX2 with MPA");
      if (direct && en_x1) fail("direct pair with MNX1");
      if (en_d1 && en_d2) fail("both direct pairs");
      if (direct && en_x2 && rci_en && dut.state == 3'd6) fail("direct pair with MNX2 while inverting");
    end
  end

  //----------------------------------------------------------------------------
  // Reset test
  //----------------------------------------------------------------------------

  task automatic expect_known(input string where);
    checks++;
    if ($isunknown(outputs)) fail($sformatf("unknown output %b %s", outputs, where));
  endtask

  task automatic expect_reset_outputs(input string where);
    expect_known(where);
    check(outputs === RESET_OUTPUTS, $sformatf("outputs %b %s", outputs, where));
  endtask

  // Every output bit must be known from the moment reset is asserted, with
  // the inputs unknown or known, with a clock running in reset, and after
  // release both before and after the first edge.
  task automatic reset_test();
    rst_n = 0;
    {peak, ov, pol, zvs, zcs, rci_en} = 'x;
    inv_len = 'x;
    #0.1 expect_reset_outputs("as reset is asserted, inputs unknown");
    #1   expect_reset_outputs("in reset, inputs unknown");

    {peak, ov, pol, zvs, zcs, rci_en} = 6'b111111;
    inv_len = 7'd68;
    #100 expect_reset_outputs("in reset, inputs high");

    clock_forced = 1;
    repeat (4) begin
      @(posedge clk);
      #1 expect_reset_outputs("in reset, clocked");
    end
    clock_forced = 0;
    to_grid();
    #1000;

    {peak, ov, zvs, zcs, rci_en} = 5'b00000;
    pol = 1;
    #100 expect_reset_outputs("in reset, inputs low");
    rst_n = 1;
    #0.1 expect_known("as reset is released");
    #100;
    expect_known("after release, before the first clock");
    check(outputs === 11'b000_00_0110_00, $sformatf("PARK outputs %b before the first clock", outputs));

    peak = 1;
    #1 expect_known("after PEAK, before the first clock");
    @(posedge clk);
    #1 expect_known("after the first clock");
    repeat (8) begin
      @(negedge clk);
      #1 expect_known("in the first cycles");
    end
    to_grid();
    rst_n = 0;
    peak = 0;
    #1 expect_reset_outputs("reset in WAKE or EXTRACT");
    #1000;
  endtask

  //----------------------------------------------------------------------------
  // Plant stand-ins
  //----------------------------------------------------------------------------

  integer waited;

`define WAIT_FOR(NAME, SIGNAL, LIMIT) \
    waited = 0; \
    while (!(SIGNAL) && waited < (LIMIT)) begin #10; waited += 10; end \
    check(SIGNAL, {"timed out waiting for ", NAME});

  task automatic park_check(input string where);
    check(en_x1 && en_x2 && !en_s && !en_pa && !direct, {"PARK switches ", where});
    check(!busy, {"busy low ", where});
  endtask

  // Extraction through the rectifier, ended by ZVS
  task automatic extract_until_zvs(input integer length_ns);
    `WAIT_FOR("en_s", en_s, 10000)
    check(en_x2 && !en_x1, "EXTRACT closes MNX2 and opens MNX1");
    #(length_ns);
    zvs = 1;
    #5;
    check(!en_s, "ZVS opens S at once");
  endtask

  task automatic transfer_until_zcs(input integer length_ns);
    check(en_pa && en_x1, "TRANSFER closes MPA and MNX1");
    #(length_ns);
    zcs = 1;
    #5;
    if (zcs_arm) begin
      check(!en_pa && !en_x2, "ZCS opens MPA at once and leaves the rest to its body diode");
    end
    #300;
    zcs = 0;
    #20;
    check(!en_pa, "MPA stays open after ZCS falls");
    #4000;
    check(en_x1 && en_x2, "FREEWHEEL follows ZCS");
  endtask

  task automatic conversion_rci_off();
    peak = 1;
    #5;
    check(clkreq, "peak raises clkreq at once");
    extract_until_zvs(20000);
    check(direct && en_x2 && (pol ? en_d1 : en_d2), "TAIL closes the direct pair of the polarity");
    #200 zvs = 0;
    #8000 zvs = 1;
    #5;
    check(en_pa && en_x1 && !direct, "second ZVS goes to TRANSFER at once");
    #300 zvs = 0;
    #5;
    check(en_pa && !direct, "TRANSFER holds when ZVS falls");
    #3000;
    transfer_until_zcs(20000);
    peak = 0;
    `WAIT_FOR("pd_reset", pd_reset, 20000)
    check(!direct, "no inversion with RCI off");
    #20000;
    park_check("after the conversion");
    check(!clkreq, "clock released");
  endtask

  integer direct_cycles;

  task automatic conversion_rci_on(input integer expected_cycles);
    peak = 1;
    extract_until_zvs(25000);
    check(en_pa && en_x1 && !direct, "ZVS goes to TRANSFER with RCI on");
    #300 zvs = 0;
    #3000;
    transfer_until_zcs(12000);
    peak = 0;
    direct_cycles = 0;
    `WAIT_FOR("direct pair", direct, 20000)
    check(pol ? en_d1 : en_d2, "INVERT closes the pair of the polarity");
    check(!en_x1 && !en_x2, "INVERT with MNX1 and MNX2 open");
    while (direct) begin
      @(posedge clk);
      #1;
      direct_cycles++;
    end
    to_grid();
    check(direct_cycles == expected_cycles, $sformatf("inversion of %0d cycles, saw %0d", expected_cycles, direct_cycles));
    #1100;
    check(pd_reset && en_x1 && en_x2, "SETTLE after INVERT");
    #20000;
    park_check("after the inversion");
  endtask

  //----------------------------------------------------------------------------
  // Random stimuli
  //----------------------------------------------------------------------------

  // Each line of the plant draws from its own seed, so that a change in one
  // leaves the others' sequences alone. ZVS pulses stay under 1.5 us, because
  // a ZVS still high on the third edge after it rose carries its flag into
  // TAIL (0.2 to 0.6 us are expected at the end of EXTRACT).
  integer seed_start, seed_zvs, seed_zcs, seed_reset;

  task automatic random_starts(input integer count);
    integer kind, hold;
    repeat (count) begin
      wait (!busy && !clkreq);
      to_grid();
      #($dist_uniform(seed_start, 1000, 20000));

      // Straps, set while parked
      rci_en = $dist_uniform(seed_start, 0, 1);
      case ($dist_uniform(seed_start, 0, 9))
        0:       inv_len = 7'd0;
        1:       inv_len = 7'd127;
        2:       inv_len = 7'd1;
        default: inv_len = $dist_uniform(seed_start, 0, 127);
      endcase
      pol = $dist_uniform(seed_start, 0, 1);
      #($dist_uniform(seed_start, 10, 2000));

      kind = $dist_uniform(seed_start, 0, 9);
      hold = $dist_uniform(seed_start, 0, 9);
      fork
        if (kind < 6 || kind == 9) begin
          peak = 1;
          if (hold == 0) #($dist_uniform(seed_start, 100, 1500));
          else if (hold < 6) begin
            wait (pd_reset);
            to_grid();
            #($dist_uniform(seed_start, 0, 3000));
          end else #($dist_uniform(seed_start, 3000, 200000));
          peak = 0;
        end
        if (kind >= 6) begin
          ov = 1;
          #($dist_uniform(seed_start, 500, 60000));
          ov = 0;
        end
        begin
          #($dist_uniform(seed_start, 500, 100000));
          pol = !pol;
        end
      join
      wait (!busy && !clkreq);
    end
  endtask

  task automatic random_zvs();
    integer gap, choice;
    forever begin
      wait (boost);
      to_grid();
      if ($dist_uniform(seed_zvs, 0, 9) == 0) begin
        zvs = 1;
        #($dist_uniform(seed_zvs, 200, 8000));
        zvs = 0;
      end
      while (boost) begin
        choice = $dist_uniform(seed_zvs, 0, 19);
        if (choice < 12) gap = $dist_uniform(seed_zvs, 500, 15000);
        else if (choice < 18) gap = $dist_uniform(seed_zvs, 15000, 60000);
        else gap = $dist_uniform(seed_zvs, 60000, 90000);
        fork
          #(gap);
          @(negedge boost);
        join_any
        disable fork;
        to_grid();
        if (boost) begin
          zvs = 1;
          #($dist_uniform(seed_zvs, 100, 1500));
          zvs = 0;
        end
      end
    end
  endtask

  task automatic random_zcs();
    integer gap;
    forever begin
      @(posedge en_pa);
      to_grid();
      if ($dist_uniform(seed_zcs, 0, 9) == 0) begin
        zcs = 1;
        #($dist_uniform(seed_zcs, 50, 3000));
        zcs = 0;
      end
      gap = $dist_uniform(seed_zcs, 500, 80000);
      fork
        #(gap);
        @(negedge en_pa);
      join_any
      disable fork;
      to_grid();
      if (en_pa) begin
        zcs = 1;
        #($dist_uniform(seed_zcs, 100, 3000));
        zcs = 0;
      end
    end
  endtask

  task automatic random_resets();
    forever begin
      #($dist_uniform(seed_reset, 100000, 1500000));
      if (busy) resets_in_conversion++;
      rst_n = 0;
      #($dist_uniform(seed_reset, 20, 5000));
      expect_known("in a random reset");
      rst_n = 1;
      #0.1 expect_known("after a random reset");
    end
  endtask

  task automatic random_run(input integer seed, input integer count);
    $display("random run, seed %0d, %0d conversions", seed, count);
    seed_start = seed;
    seed_zvs   = seed + 1;
    seed_zcs   = seed + 2;
    seed_reset = seed + 3;
    {peak, ov, zvs, zcs} = 4'b0000;
    rst_n = 0;
    #1000 rst_n = 1;
    #1000;
    covering = 1;
    begin : plant
      fork
        random_zvs();
        random_zcs();
        random_resets();
      join_none
      random_starts(count);
      #20000;
    end
    disable plant;
    covering = 0;
    {peak, ov, zvs, zcs} = 4'b0000;
    rst_n = 1;
    #20000;
  endtask

  task automatic coverage_check();
    check(moves[PARK][WAKE] > 0 && starts_by_ov > 0, "random run: starts by PEAK and by OV");
    check(ov_ignored > 0, "random run: OV with RCI off");
    check(moves[EXTRACT][TAIL] > 0 && moves[EXTRACT][TRANSFER] > 0, "random run: EXTRACT ended by ZVS");
    check(moves[EXTRACT][FREEWHEEL] > 0, "random run: EXTRACT bound");
    check(moves[TAIL][TRANSFER] > 0 && moves[TAIL][FREEWHEEL] > 0, "random run: TAIL ended by ZVS and bound");
    check(transfer_by_zcs > 0 && transfer_timeouts > 0, "random run: TRANSFER ended by ZCS and bound");
    check(moves[FREEWHEEL][INVERT] > 0 && moves[FREEWHEEL][SETTLE] > 0, "random run: FREEWHEEL to INVERT and SETTLE");
    check(inversions_0 > 0 && inversions_127 > 0, "random run: INV_LEN 0 and 127");
    check(moves[SETTLE][PARK] > 0, "random run: SETTLE to PARK");
    check(zvs_unarmed > 0 && zcs_unarmed > 0, "random run: unarmed ZVS and ZCS");
    check(resets_in_conversion > 0, "random run: reset in a conversion");
    $display("coverage: %0d starts (%0d by OV, %0d OV ignored), EXTRACT to TAIL %0d, TRANSFER %0d, bound %0d",
             moves[PARK][WAKE], starts_by_ov, ov_ignored, moves[EXTRACT][TAIL],
             moves[EXTRACT][TRANSFER], moves[EXTRACT][FREEWHEEL]);
    $display("coverage: TAIL to TRANSFER %0d, bound %0d; TRANSFER by ZCS %0d, bound %0d",
             moves[TAIL][TRANSFER], moves[TAIL][FREEWHEEL], transfer_by_zcs, transfer_timeouts);
    $display("coverage: INVERT %0d (INV_LEN 0: %0d, 127: %0d), SETTLE %0d, unarmed ZVS %0d, ZCS %0d, resets in a conversion %0d",
             moves[FREEWHEEL][INVERT], inversions_0, inversions_127, moves[SETTLE][PARK],
             zvs_unarmed, zcs_unarmed, resets_in_conversion);
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  integer start;

  initial begin
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++) moves[from][to] = 0;

    reset_test();

    rst_n = 0;
    #1;
    check(en_x1 && en_x2 && pd_reset && !boost && !zcs_arm, "reset holds PARK and the detector reset");
    peak = 1;
    #100;
    check(!clkreq && !busy, "no clock request in reset");
    peak = 0;
    #1000 rst_n = 1;
    #100;
    park_check("after reset");

    // RCI off, both polarities
    rci_en = 0; pol = 1;
    conversion_rci_off();
    pol = 0;
    conversion_rci_off();

    // RCI on, both polarities, and the strap extremes
    rci_en = 1; pol = 1; inv_len = 7'd68;
    conversion_rci_on(68);
    pol = 0;
    conversion_rci_on(68);
    inv_len = 7'd127;
    conversion_rci_on(127);

    // Over-voltage with RCI on: full extraction and no inversion
    inv_len = 7'd68; pol = 1; ov = 1;
    extract_until_zvs(10000);
    check(direct && en_x2, "OV conversion goes to TAIL");
    ov = 0;
    #200 zvs = 0;
    #6000 zvs = 1;
    #300 zvs = 0;
    #3000;
    transfer_until_zcs(10000);
    #30000;
    check(!direct, "no inversion after OV");
    park_check("after OV");

    // Over-voltage with RCI off is ignored
    rci_en = 0; ov = 1;
    #10000;
    check(!clkreq && !busy, "OV ignored with RCI off");
    ov = 0;

    // ZCS already high when TRANSFER starts
    rci_en = 0; peak = 1; zcs = 1;
    extract_until_zvs(10000);
    #200 zvs = 0;
    #6000 zvs = 1;
    #5;
    check(en_pa, "an unarmed ZCS leaves MPA closed");
    #300 zvs = 0;
    `WAIT_FOR("zcs_arm", zcs_arm, 10000)
    #5;
    check(!en_pa, "ZCS acts once armed");
    zcs = 0; peak = 0;
    #40000;
    park_check("after early ZCS");

    // ZVS high when EXTRACT starts, as from a comparator offset at rest
    zvs = 1; peak = 1;
    `WAIT_FOR("en_s", en_s, 10000)
    #5000;
    check(en_s, "ZVS high from the start does not end EXTRACT");
    zvs = 0;
    #3000 zvs = 1;
    #5;
    check(!en_s && direct, "ZVS seen low, then high, ends EXTRACT");
    #200 zvs = 0;
    #6000 zvs = 1;
    #300 zvs = 0;
    #3000;
    transfer_until_zcs(10000);
    peak = 0;
    #40000;
    park_check("after ZVS high at rest");

    // Timeouts
    peak = 1;
    `WAIT_FOR("en_s", en_s, 10000)
    start = $time;
    `WAIT_FOR("EXTRACT timeout", en_x1, 100000)
    check(!en_s && en_x2 && !en_pa, "EXTRACT timeout goes to FREEWHEEL");
    check($time - start > 60000, "EXTRACT bound near 64 cycles");
    peak = 0;
    #40000;
    park_check("after EXTRACT timeout");

    peak = 1;
    extract_until_zvs(5000);
    #200 zvs = 0;
    start = $time;
    `WAIT_FOR("TAIL timeout", en_x1, 100000)
    check(!direct && en_x2 && !en_pa, "TAIL timeout goes to FREEWHEEL");
    check($time - start > 60000, "TAIL bound near 64 cycles");
    peak = 0;
    #40000;
    park_check("after TAIL timeout");

    rci_en = 1; peak = 1;
    extract_until_zvs(5000);
    #300 zvs = 0;
    start = $time;
    #100000;
    check(!en_pa, "TRANSFER bound ends MPA");
    peak = 0;
    #120000;
    park_check("after TRANSFER timeout");

    // Reset in the middle of a conversion
    rci_en = 0; peak = 1;
    `WAIT_FOR("en_s", en_s, 10000)
    rst_n = 0;
    #5;
    check(en_x1 && en_x2 && !en_s && pd_reset, "reset returns to PARK at once");
    peak = 0;
    #1000 rst_n = 1;
    #5000;
    park_check("after reset in a conversion");

    // Random plant from fixed seeds
    random_run(1001, 120);
    random_run(2002, 120);
    random_run(3003, 120);
    coverage_check();

    $display("checks = %0d", checks);
    $display("comparisons = %0d", comparisons);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #400_000_000;
    $display("FAIL: bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
