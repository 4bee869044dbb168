`timescale 1ns / 1ps

module bringup_tb;

  `include "analog_model.svh"

  // the program's five cases take about 9300 reference cycles, each dead loop's 200 polls about 3600
  localparam int CYCLE_LIMIT = 20000;
  // case 3: every band 70 % slow, the fastest at 570 MHz against the 800 MHz target
  localparam real UNREACHABLE_PCT = -70.0;
  localparam logic [3:0] CASE_UNREACHABLE = 4'd3;
  // case 4: both pumps dead, the nearest band to 800 MHz 0.2 % fast
  localparam logic [3:0] CASE_DEAD = 4'd4;
  localparam real DEAD_OFFSET = 0.002;
  // case 5: the same at 0.1 %, where the phase walks 20 ps a cycle through lockdet's clean zones
  localparam logic [3:0] CASE_DEAD_SLOW = 4'd5;
  localparam real DEAD_SLOW_OFFSET = 0.001;

  logic        tick = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [4:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        en;
  logic        bypass;
  logic        preset;
  logic        pd_rst;
  logic [5:0]  band;
  logic [4:0]  n;
  logic [4:0]  prop_code;
  logic [4:0]  int_code;
  logic        div_clk = 1'b0;
  logic        model_div_clk;
  logic        lo;
  logic        hi;
  logic        wide;
  logic        clk_gate;
  logic [3:0]  mark;
  logic        done;
  logic [7:0]  failures;

  always #(REFERENCE_PERIOD * 0.5e9) tick = ~tick;

  clockgen_ctrl dut (
    .ref_clk  (tick),
    .rst_n    (rst_n),
    .div_clk  (div_clk),
    .lo       (lo),
    .hi       (hi),
    .wide     (wide),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .en       (en),
    .bypass   (bypass),
    .preset   (preset),
    .pd_rst   (pd_rst),
    .clk_gate (clk_gate),
    .band     (band),
    .n        (n),
    .prop_code(prop_code),
    .int_code (int_code)
  );

  analog_model model (
    .tick             (tick),
    .reference_present(1'b1),
    .en               (en),
    .bypass           (bypass),
    .preset           (preset),
    .pd_rst           (pd_rst),
    .band             (band),
    .n                (n),
    .prop_code        (prop_code),
    .int_code         (int_code),
    .clk_gate         (clk_gate),
    .div_clk          (model_div_clk),
    .lo               (lo),
    .hi               (hi),
    .wide             (wide)
  );

  // The model's div_clk loses its edges here: it is scheduled by several intra-assignment delays a cycle from one
  // variable, which this simulator reads when each assignment fires. The divided clock is rebuilt from the model's
  // divider phase, half a reference cycle later, with one blocking delay for each edge.
  real  edge_times[$];
  logic edge_levels[$];
  real  sampled_phase = 0.0;
  event edges_added;

  always @(negedge tick) begin : divider_sample
    real    phase;
    real    advance;
    longint crossing;
    phase = model.divider_phase;
    advance = phase - sampled_phase;
    if (advance > 0.0)
      for (crossing = longint'($floor(2.0 * sampled_phase)) + 1; crossing <= longint'($floor(2.0 * phase));
           crossing++) begin
        edge_times.push_back($realtime + (crossing / 2.0 - sampled_phase) / advance * REFERENCE_PERIOD * 1.0e9
                             + DIVIDER_DELAY_NS);
        edge_levels.push_back(crossing % 2 == 0);
      end
    sampled_phase = phase;
    if (edge_times.size() != 0)
      ->edges_added;
  end

  always begin : divider_edges
    if (edge_times.size() == 0)
      @(edges_added);
    #(edge_times[0] - $realtime);
    div_clk = edge_levels[0];
    void'(edge_times.pop_front());
    void'(edge_levels.pop_front());
  end

  // every case
  bus_master master (
    .ref_clk (tick),
    .rst_n   (rst_n),
    .plan    (3'b111),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .mark    (mark),
    .done    (done),
    .failures(failures)
  );

  // the target put out of reach for case 3, before its start
  function automatic int nearest_band(input real target_hz);
    int best;
    best = 0;
    for (int code = 1; code < BANDS; code++)
      if ((band_hz(code) - target_hz) ** 2 < (band_hz(best) - target_hz) ** 2)
        best = code;
    return best;
  endfunction

  always @(posedge tick)
    if (mark == CASE_UNREACHABLE)
      model.temperature_pct = UNREACHABLE_PCT;
    else if (mark == CASE_DEAD) begin
      model.pumps_live = 1'b0;
      model.temperature_pct = 100.0 * ((1.0 + DEAD_OFFSET) * 16 * REFERENCE_HZ / band_hz(nearest_band(16 * REFERENCE_HZ)) - 1.0);
    end else if (mark == CASE_DEAD_SLOW) begin
      model.pumps_live = 1'b0;
      model.temperature_pct = 100.0 * ((1.0 + DEAD_SLOW_OFFSET) * 16 * REFERENCE_HZ / band_hz(nearest_band(16 * REFERENCE_HZ))
                                       - 1.0);
    end

  logic unused_bus;
  assign unused_bus = &{1'b0, pready, pslverr, model_div_clk};

  // the logic itself, not only the driver's two polls, must never read locked in a dead loop
  int dead_locked = 0;

  always @(posedge tick)
    if ((mark == CASE_DEAD || mark == CASE_DEAD_SLOW) && dut.locked)
      dead_locked++;

  int waited;

  initial begin
    repeat (4) @(posedge tick);
    @(negedge tick);
    rst_n = 1'b1;
    waited = 0;
    while (!done && waited < CYCLE_LIMIT) begin
      @(posedge tick);
      waited++;
    end
    if (!done) begin
      $display("    FAIL: the program did not finish within %0d reference cycles", CYCLE_LIMIT);
      $fatal(1, "bringup: time-out");
    end
    $display("bringup: %0d reference cycles, %.2f us simulated, locked read in %0d cycles of the dead loops", waited,
             $realtime / 1000.0, dead_locked);
    if (dead_locked != 0)
      $fatal(1, "bringup: a dead loop read locked");
    if (failures != 0)
      $fatal(1, "bringup: %0d failures", failures);
    $finish;
  end

endmodule
