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

  vibra_sequencer dut (.*);

  //----------------------------------------------------------------------------
  // Host clock
  //----------------------------------------------------------------------------

  // Starts 2 us after clkreq rises and stops when it falls, as the host does.
  logic clock_on = 0;
  always @(posedge clkreq) begin
    #2000;
    if (clkreq) clock_on = 1;
  end
  always @(negedge clkreq) clock_on = 0;
  always #500 if (clock_on) clk = !clk; else clk = 0;

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  wire direct = en_d1 || en_d2;

  // Switch pairs that must never close together, sampled 0.1 ns after a
  // change so that zero-delay ordering of the RTL does not count.
  always @(en_s, en_x1, en_x2, en_pa, en_d1, en_d2, rst_n) begin
    #0.1;
    if (rst_n) begin
      if (en_s && en_x1) begin failures++; $display("FAIL %0t ns: S with MNX1", $time); end
      if (en_x2 && en_pa) begin failures++; $display("FAIL %0t ns: MNX2 with MPA", $time); end
      if (direct && en_x1) begin failures++; $display("FAIL %0t ns: direct pair with MNX1", $time); end
      if (en_d1 && en_d2) begin failures++; $display("FAIL %0t ns: both direct pairs", $time); end
      if (direct && en_x2 && !rci_en) ;
      else if (direct && en_x2 && dut.state == 3'd6) begin
        failures++; $display("FAIL %0t ns: direct pair with MNX2 while inverting", $time);
      end
    end
  end

  always @(clkreq, busy, pd_reset, boost, zcs_arm, en_s, en_x1, en_x2, en_pa, en_d1, en_d2) begin
    #0.1;
    if ((^{clkreq, busy, pd_reset, boost, zcs_arm, en_s, en_x1, en_x2, en_pa, en_d1, en_d2}) === 1'bx) begin
      failures++;
      $display("FAIL %0t ns: unknown output %b", $time, {clkreq, busy, pd_reset, boost, zcs_arm, en_s, en_x1, en_x2, en_pa, en_d1, en_d2});
    end
  end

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
    check(direct_cycles == expected_cycles, $sformatf("inversion of %0d cycles, saw %0d", expected_cycles, direct_cycles));
    #1100;
    check(pd_reset && en_x1 && en_x2, "SETTLE after INVERT");
    #20000;
    park_check("after the inversion");
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  integer start;

  initial begin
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

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL: bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
