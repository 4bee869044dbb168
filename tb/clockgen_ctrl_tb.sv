`timescale 1ns / 1ps

module clockgen_ctrl_tb;

  `include "analog_model.svh"

  // the specification's lock time, from start
  localparam int BUDGET_CYCLES = 1500;
  // one count of the neighbour check
  localparam real COUNT_RESOLUTION = 1.0 / 128.0;
  localparam int LOCK_CYCLES = 128;
  // lockdet's flop and the logic's synchroniser
  localparam int PHASE_LATENCY = 3;
  localparam int BIAS_CYCLES = 150;
  // the dead loops' runs after release: four whole walks of the cycle at 0.1 % off
  localparam int DEAD_CYCLES = 4000;

  localparam logic [4:0] CTRL = 5'h00;
  localparam logic [4:0] DIV = 5'h04;
  localparam logic [4:0] PUMP = 5'h08;
  localparam logic [4:0] BAND = 5'h0C;
  localparam logic [4:0] STATUS = 5'h10;

  localparam int LOCKED = 0;
  localparam int LOST_LOCK = 1;
  localparam int DRIFT = 2;
  localparam int CAL_DONE = 3;
  localparam int CAL_FAIL = 4;
  localparam int BAD_N = 5;

  logic        tick = 1'b0;
  logic        drop = 1'b0;
  logic        ref_clk;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire         pready;
  wire         pslverr;
  wire         en;
  wire         bypass;
  wire         preset;
  wire         pd_rst;
  wire  [5:0]  band;
  wire  [4:0]  n;
  wire  [4:0]  prop_code;
  wire  [4:0]  int_code;
  wire         div_clk;
  wire         lo;
  wire         hi;
  wire         wide;
  wire         clk_gate;

  always #(REFERENCE_PERIOD * 0.5e9) tick = ~tick;

  // dropped reference pulses reach the detector and the logic alike
  assign ref_clk = tick & ~drop;

  clockgen_ctrl dut (
    .ref_clk  (ref_clk),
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
    .reference_present(~drop),
    .en               (en),
    .bypass           (bypass),
    .preset           (preset),
    .pd_rst           (pd_rst),
    .band             (band),
    .n                (n),
    .prop_code        (prop_code),
    .int_code         (int_code),
    .clk_gate         (clk_gate),
    .div_clk          (div_clk),
    .lo               (lo),
    .hi               (hi),
    .wide             (wide)
  );

  int  failures = 0;
  int  cases = 0;
  int  case_failures;
  int  searches;
  real start_ns;

  always @(posedge preset)
    searches++;

  // clk_out's gate: open only after a cycle that read locked, and closed for at least two cycles before the
  // band, N or preset moves or en falls; sampled mid-cycle
  int         gate_faults = 0;
  logic       gate_before = 1'b0;
  logic       locked_before = 1'b0;
  logic       preset_before = 1'b1;
  logic       en_before = 1'b0;
  logic [5:0] band_before = '0;
  logic [4:0] n_before = '0;

  always @(negedge tick) begin
    if (!rst_n) begin
      // a reset clears the gate at once
    end else if (clk_gate && !locked_before) begin
      gate_faults++;
      $display("    gate open without lock at %.0f ns", $realtime);
    end else if ((band != band_before || n != n_before || (preset && !preset_before) || (!en && en_before))
                 && (clk_gate || gate_before)) begin
      gate_faults++;
      $display("    band, N, preset or en moved with the gate open at %.0f ns", $realtime);
    end
    gate_before = clk_gate;
    locked_before = dut.locked;
    preset_before = preset;
    en_before = en;
    band_before = band;
    n_before = n;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("    FAIL: %s", what);
    end
  endtask

  task automatic begin_case(input string name);
    cases++;
    case_failures = 0;
    $display("case %0d: %s", cases, name);
  endtask

  task automatic end_case;
    if (case_failures == 0)
      $display("  case %0d passed", cases);
    else
      $display("  case %0d failed %0d checks", cases, case_failures);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge tick);
  endtask

  // bus
  task automatic bus_write(input logic [4:0] address, input logic [31:0] data);
    @(negedge tick);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge tick);
    penable = 1'b1;
    @(negedge tick);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic bus_read(input logic [4:0] address, output logic [31:0] data);
    @(negedge tick);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge tick);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge tick);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic drop_pulses(input int count);
    @(negedge tick);
    drop = 1'b1;
    repeat (count) @(negedge tick);
    drop = 1'b0;
  endtask

  // bands
  function automatic real band_miss(input int code, input real target_hz, input real temperature);
    real value;
    value = band_hz(code) * (1.0 + temperature / 100.0) / target_hz - 1.0;
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int nearest_band(input real target_hz, input real temperature);
    int best;
    best = 0;
    for (int code = 1; code < BANDS; code++)
      if (band_miss(code, target_hz, temperature) < band_miss(best, target_hz, temperature))
        best = code;
    return best;
  endfunction

  // the band chosen is the nearest, or no further from the target than one count of the neighbour check
  task automatic check_band(input real target_hz, input real temperature);
    int best;
    best = nearest_band(target_hz, temperature);
    $display("  band %0d (%.2f %% off), nearest %0d (%.2f %% off)", band, 100.0 * band_miss(band, target_hz, temperature),
             best, 100.0 * band_miss(best, target_hz, temperature));
    check(band_miss(band, target_hz, temperature) <= band_miss(best, target_hz, temperature) + COUNT_RESOLUTION,
          "the band chosen is the one nearest the target");
  endtask

  // sequences
  task automatic reset_loop;
    drop = 1'b0;
    rst_n = 1'b0;
    model.power_up();
    cycles(4);
    @(negedge tick);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic start_loop(input int divide, input bit auto_recal, input bit force_on, input int forced);
    bus_write(DIV, 32'(divide));
    bus_write(PUMP, 32'(divide) | (32'(divide) << 8));
    bus_write(BAND, (32'(force_on) << 8) | (32'(forced) << 16));
    bus_write(CTRL, 32'h3 | (32'(auto_recal) << 2));
    start_ns = $realtime;
    cycles(2);
  endtask

  // until cal_done, noting whether preset and pd_rst held and whether lo was seen
  task automatic wait_calibration(input int limit, output bit held, output bit lo_seen);
    int waited;
    held = 1'b1;
    lo_seen = 1'b0;
    waited = 0;
    while (!dut.cal_done && waited < limit) begin
      @(posedge tick);
      waited++;
      if (!(preset && pd_rst))
        held = 1'b0;
      if (lo)
        lo_seen = 1'b1;
    end
  endtask

  task automatic wait_locked(input int limit, output int waited);
    waited = 0;
    while (!dut.locked && waited < limit) begin
      @(posedge tick);
      waited++;
    end
  endtask

  // locked must hold for the given cycles
  task automatic hold_locked(input int count, output bit held);
    held = 1'b1;
    repeat (count) begin
      @(posedge tick);
      if (!dut.locked)
        held = 1'b0;
    end
  endtask

  task automatic lock_at(input int divide, input bit auto_recal, output bit ok);
    bit held;
    bit lo_seen;
    int waited;
    reset_loop();
    start_loop(divide, auto_recal, 1'b0, 0);
    wait_calibration(BUDGET_CYCLES, held, lo_seen);
    wait_locked(BUDGET_CYCLES, waited);
    ok = dut.locked && !dut.cal_fail && held;
    check(ok, $sformatf("the loop locks at N = %0d", divide));
  endtask

  // cases
  task automatic lock_case(input int divide);
    logic [31:0] value;
    bit   held;
    bit   lo_seen;
    int   waited;
    real  lock_us;
    real  target_hz;
    begin_case($sformatf("lock at N = %0d", divide));
    target_hz = divide * REFERENCE_HZ;
    reset_loop();
    start_loop(divide, 1'b0, 1'b0, 0);
    wait_calibration(BUDGET_CYCLES, held, lo_seen);
    bus_read(STATUS, value);
    check(value[CAL_DONE] && !value[CAL_FAIL], "cal_done and no cal_fail");
    check(held, "preset and pd_rst held through the search");
    check(lo_seen, "lo asserted at power-up, before the search");
    check_band(target_hz, 0.0);
    wait_locked(BUDGET_CYCLES, waited);
    lock_us = ($realtime - start_ns) / 1000.0;
    $display("  locked %0d, %.2f us after start", dut.locked, lock_us);
    check(dut.locked && lock_us <= BUDGET_CYCLES * REFERENCE_PERIOD * 1.0e6, "locked within the budget");
    check(n == divide && prop_code == divide && int_code == divide, "N and the pump codes reach the outputs");
    bus_read(DIV, value);
    check(value == divide, "DIV reads back N");
    bus_read(PUMP, value);
    check(value == (divide | divide << 8), "PUMP reads back the codes");
    bus_read(BAND, value);
    check(value[5:0] == band, "BAND reads back the band");
    hold_locked(500, held);
    check(held, "lock holds for 500 cycles");
    bus_read(STATUS, value);
    check(value[LOCKED] && !value[LOST_LOCK] && !value[DRIFT] && !value[BAD_N],
          "STATUS reads locked, no lost_lock, drift or bad_n");
    end_case();
  endtask

  task automatic failing_case;
    logic [31:0] value;
    bit   held;
    bit   lo_seen;
    int   never_locked;
    real  temperature;
    begin_case("a calibration that cannot succeed (N = 8, every band 30 % fast)");
    temperature = 100.0 * (1.3 * 8 * REFERENCE_HZ / band_hz(BANDS - 1) - 1.0);
    reset_loop();
    model.temperature_pct = temperature;
    start_loop(8, 1'b0, 1'b0, 0);
    wait_calibration(BUDGET_CYCLES, held, lo_seen);
    bus_read(STATUS, value);
    check(value[CAL_DONE] && value[CAL_FAIL], "cal_done and cal_fail set");
    $display("  band %0d, %.1f %% fast at vmid: cal_done %0d, cal_fail %0d", band, 100.0 * band_miss(band, 8 * REFERENCE_HZ, temperature),
             value[CAL_DONE], value[CAL_FAIL]);
    check(band == 6'd63, "the slowest band is the best");
    never_locked = 1;
    held = 1'b1;
    repeat (1000) begin
      @(posedge tick);
      if (!(preset && pd_rst))
        held = 1'b0;
      if (dut.locked)
        never_locked = 0;
    end
    check(held, "preset and pd_rst held after cal_fail");
    check(never_locked == 1, "never locked");
    check(model.pump_cycles == 0, "the pumps never fired");
    end_case();
  endtask

  task automatic illegal_n_case;
    logic [31:0] value;
    begin_case("an illegal N (7 and 17)");
    reset_loop();
    bus_write(DIV, 32'd12);
    bus_write(PUMP, 32'h0a0b);
    bus_read(STATUS, value);
    check(n == 5'd12 && !value[BAD_N], "N = 12 accepted");
    bus_write(DIV, 32'd7);
    bus_read(DIV, value);
    check(value == 32'd12 && n == 5'd12, "N = 7 refused, N = 12 kept");
    bus_read(STATUS, value);
    check(value[BAD_N], "bad_n set by N = 7");
    bus_write(STATUS, 32'h20);
    bus_read(STATUS, value);
    check(!value[BAD_N], "bad_n clears on a write of 1");
    bus_write(DIV, 32'd17);
    bus_read(DIV, value);
    check(value == 32'd12 && n == 5'd12, "N = 17 refused, N = 12 kept");
    bus_read(STATUS, value);
    check(value[BAD_N], "bad_n set by N = 17");
    // the divider's N is a flop after the register
    bus_write(DIV, 32'd8);
    cycles(2);
    check(n == 5'd8, "N = 8 accepted");
    bus_write(DIV, 32'd16);
    cycles(2);
    check(n == 5'd16, "N = 16 accepted");
    bus_read(STATUS, value);
    check(value[BAD_N], "bad_n stays set until cleared");
    check(prop_code == 5'd11 && int_code == 5'd10, "the pump codes do not follow a refused N");
    end_case();
  endtask

  task automatic slip_case;
    logic [31:0] value;
    bit   ok;
    bit   fell;
    int   previous;
    int   waited;
    real  resume_ns;
    real  recovered_ns;
    begin_case("a slip of five reference pulses and its recovery (N = 16)");
    lock_at(16, 1'b0, ok);
    hold_locked(200, ok);
    previous = searches;
    // the tristate detector pairs the divided clock's next edge with the returning reference, so the loop keeps a
    // slip of one cycle fewer than the pulses dropped; five keep the counts well past ±1 apart
    drop_pulses(5);
    resume_ns = $realtime;
    fell = 1'b0;
    repeat (8) begin
      @(posedge tick);
      if (!dut.locked)
        fell = 1'b1;
    end
    check(fell, "locked falls after the slip");
    wait_locked(2000, waited);
    // recovered: the phase error back inside the detector's window for good
    recovered_ns = model.last_wide_ns;
    $display("  locked again %.0f cycles after the reference returned, %.0f after the phase error last outlasted the window",
             ($realtime - resume_ns) / (REFERENCE_PERIOD * 1.0e9), ($realtime - recovered_ns) / (REFERENCE_PERIOD * 1.0e9));
    check(dut.locked, "locked returns");
    check(($realtime - recovered_ns) <= (LOCK_CYCLES + PHASE_LATENCY + 16) * REFERENCE_PERIOD * 1.0e9,
          "locked returns within about 131 cycles of recovery");
    check(searches == previous, "no search without auto_recal");
    bus_read(STATUS, value);
    check(value[LOST_LOCK] && value[LOCKED], "lost_lock sticky after relock");
    bus_write(STATUS, 32'h2);
    bus_read(STATUS, value);
    check(!value[LOST_LOCK], "lost_lock clears on a write of 1");
    end_case();
  endtask

  task automatic drift_case;
    logic [31:0] value;
    bit   ok;
    real  crossed_ns;
    real  drift_ns;
    real  ramp_ns;
    int   steps;
    begin_case("drift under a temperature ramp (N = 16)");
    lock_at(16, 1'b0, ok);
    bus_read(STATUS, value);
    check(!value[DRIFT], "no drift after power-up, though lo was asserted then");
    crossed_ns = -1.0;
    drift_ns = -1.0;
    steps = 0;
    ramp_ns = $realtime;
    while (drift_ns < 0.0 && steps < 4000) begin
      @(posedge tick);
      steps++;
      if (model.temperature_pct < 25.0)
        model.temperature_pct = model.temperature_pct + 0.01;
      if (crossed_ns < 0.0 && (model.vint < VMID - WINDOW || model.vint > VMID + WINDOW))
        crossed_ns = $realtime;
      if (dut.drift)
        drift_ns = $realtime;
    end
    $display("  vint left the window %.2f us into the ramp, drift set %.2f us in, bands %.1f %% fast",
             (crossed_ns - ramp_ns) / 1000.0, (drift_ns - ramp_ns) / 1000.0, model.temperature_pct);
    check(crossed_ns > 0.0 && drift_ns >= crossed_ns, "drift not set before vint leaves the window");
    check(drift_ns > 0.0 && drift_ns - crossed_ns <= 8 * REFERENCE_PERIOD * 1.0e9,
          "drift set within 8 cycles of vint leaving the window");
    check(dut.locked, "the loop is still locked when drift sets");
    bus_read(STATUS, value);
    check(value[DRIFT], "STATUS reads drift");
    end_case();
  endtask

  task automatic forced_case;
    logic [31:0] value;
    bit   steady;
    int   forced;
    int   waited;
    int   release_cycles;
    begin_case("a forced band (N = 12)");
    forced = nearest_band(12 * REFERENCE_HZ, 0.0);
    reset_loop();
    start_loop(12, 1'b0, 1'b1, forced);
    steady = 1'b1;
    release_cycles = 2;
    while (preset && release_cycles < BUDGET_CYCLES) begin
      @(posedge tick);
      release_cycles++;
      if (band != forced)
        steady = 1'b0;
    end
    $display("  released %0d cycles after start on band %0d", release_cycles, band);
    check(steady && band == forced, "force_band used throughout");
    check(release_cycles <= BIAS_CYCLES + 8, "the search is skipped");
    bus_read(BAND, value);
    check(value[5:0] == forced && value[8] && value[21:16] == forced, "BAND reads back force and force_band");
    wait_locked(BUDGET_CYCLES, waited);
    check(dut.locked, "locks on the forced band");
    bus_read(STATUS, value);
    check(value[CAL_DONE] && !value[CAL_FAIL], "cal_done and no cal_fail");
    end_case();
  endtask

  // auto_recal: a band change and a search that lost lock asked for keep it; a search that lo or hi asked for and
  // that returns the same band clears it
  task automatic auto_recal_case;
    logic [31:0] value;
    bit   ok;
    int   first;
    int   moved;
    int   previous;
    int   waited;
    begin_case("auto_recal kept by a band change and a lost-lock search, cleared by a hi search on the same band (N = 16)");
    lock_at(16, 1'b1, ok);
    first = band;
    previous = searches;

    // bands 8 steps faster, centred on first + 8
    model.temperature_pct = 100.0 * (16 * REFERENCE_HZ / band_hz(first + 8) - 1.0);
    waited = 0;
    while (searches == previous && waited < 200) begin
      @(posedge tick);
      waited++;
    end
    check(searches == previous + 1, "a temperature step starts a new search");
    wait_calibration(BUDGET_CYCLES, ok, ok);
    wait_locked(BUDGET_CYCLES, waited);
    moved = band;
    bus_read(CTRL, value);
    $display("  band %0d, then %0d after %.1f %%", first, moved, model.temperature_pct);
    check(dut.locked && moved == first + 8, "relocks on the new band");
    check(value[2], "auto_recal still set after a band change");

    // a slip: lost lock asks for the search, which returns the same band, and auto_recal stays set
    cycles(200);
    bus_write(STATUS, 32'h6);
    previous = searches;
    drop_pulses(3);
    cycles(20);
    check(searches == previous + 1, "a slip starts a new search");
    wait_calibration(BUDGET_CYCLES, ok, ok);
    wait_locked(BUDGET_CYCLES, waited);
    bus_read(CTRL, value);
    check(dut.locked && band == moved, "relocks on the same band after the slip");
    check(value[2], "auto_recal still set after a lost-lock search that returned the same band");
    bus_read(STATUS, value);
    check(value[LOST_LOCK], "lost_lock set by the slip");

    // charge dumped onto Cint takes vint past vth_hi with the bands unchanged: hi asks for the search, which
    // returns the same band, and auto_recal clears
    cycles(200);
    bus_write(STATUS, 32'h6);
    previous = searches;
    model.vint = VMID + WINDOW + 0.05;
    waited = 0;
    while (searches == previous && waited < 200) begin
      @(posedge tick);
      waited++;
    end
    check(searches == previous + 1, "vint past vth_hi starts a new search");
    wait_calibration(BUDGET_CYCLES, ok, ok);
    wait_locked(BUDGET_CYCLES, waited);
    bus_read(CTRL, value);
    $display("  hi search: band %0d, locked %0d, auto_recal %0d", band, dut.locked, value[2]);
    check(dut.locked && band == moved, "relocks on the same band after the hi search");
    check(!value[2], "auto_recal clears when a search that hi asked for returns the same band");
    bus_read(STATUS, value);
    check(value[DRIFT] && !value[LOST_LOCK], "hi, not lost lock, asked for that search (drift set, lost_lock clear)");

    // another slip: lost lock, no search
    previous = searches;
    drop_pulses(3);
    wait_locked(BUDGET_CYCLES, waited);
    cycles(200);
    bus_read(STATUS, value);
    check(value[LOST_LOCK], "lost_lock set by the second slip");
    check(searches == previous, "no further search");
    check(dut.locked, "relocks without a search");
    end_case();
  endtask

  task automatic neighbour_case;
    logic [31:0] value;
    bit   held;
    bit   lo_seen;
    int   best;
    int   waited;
    real  temperature;
    real  vint_low;
    real  vint_high;
    begin_case("a neighbour band that live pumps would pull into lock (N = 16)");
    best = nearest_band(16 * REFERENCE_HZ, 0.0);
    // the best band 0.5 % fast, its slower neighbour about 2 % slow
    temperature = 100.0 * (1.005 * 16 * REFERENCE_HZ / band_hz(best) - 1.0);
    reset_loop();
    model.temperature_pct = temperature;
    start_loop(16, 1'b0, 1'b0, 0);
    vint_low = VDD;
    vint_high = 0.0;
    held = 1'b1;
    cycles(BIAS_CYCLES);
    while (!dut.cal_done) begin
      @(posedge tick);
      if (model.vint < vint_low)
        vint_low = model.vint;
      if (model.vint > vint_high)
        vint_high = model.vint;
      if (!(preset && pd_rst))
        held = 1'b0;
    end
    check(held, "preset and pd_rst held through the search");
    check(model.pump_cycles == 0, "neither pump fired during the search");
    check(vint_high - vint_low < 1.0e-3, "vint held at vmid through the search");
    check_band(16 * REFERENCE_HZ, temperature);
    check(band == best, "the best band is chosen, not its neighbours");
    wait_locked(BUDGET_CYCLES, waited);
    check(dut.locked, "locks on the best band");

    // the hazard itself: with the pumps live, a band two steps away locks and counts alike
    bus_write(BAND, 32'h100 | (32'(best + 2) << 16));
    bus_write(CTRL, 32'h3);
    cycles(2);
    wait_calibration(BUDGET_CYCLES, held, lo_seen);
    wait_locked(BUDGET_CYCLES, waited);
    $display("  band %0d, %.1f %% slow at vmid, locked %0d with vint %.0f mV above vmid", band,
             100.0 * band_miss(best + 2, 16 * REFERENCE_HZ, temperature), dut.locked, 1000.0 * (model.vint - VMID));
    check(dut.locked, "the model pulls a neighbour band into lock once the pumps are live");
    end_case();
  endtask

  task automatic off_frequency_case;
    bit   held;
    int   best;
    int   waited;
    int   lock_seen;
    real  offsets[2];
    begin_case("a loop 2 % off frequency never reads locked (N = 16)");
    best = nearest_band(16 * REFERENCE_HZ, 0.0);
    offsets[0] = 0.02;
    offsets[1] = -0.02;
    foreach (offsets[k]) begin
      reset_loop();
      model.pumps_live = 1'b0;
      model.temperature_pct = 100.0 * ((1.0 + offsets[k]) * 16 * REFERENCE_HZ / band_hz(best) - 1.0);
      start_loop(16, 1'b0, 1'b1, best);
      lock_seen = 0;
      repeat (BIAS_CYCLES + 3000) begin
        @(posedge tick);
        if (dut.locked)
          lock_seen = 1;
      end
      $display("  %.0f %% off: released %0d, locked seen %0d over 3000 cycles", 100.0 * offsets[k], !preset, lock_seen);
      check(!preset && lock_seen == 0, $sformatf("%.0f %% off: never locked", 100.0 * offsets[k]));
    end

    // the same open loop on frequency keeps the phase it was released with: it reads locked exactly when that
    // phase lies inside the detector's window, so the detector is not merely deaf
    reset_loop();
    model.pumps_live = 1'b0;
    model.temperature_pct = 100.0 * (16 * REFERENCE_HZ / band_hz(best) - 1.0);
    start_loop(16, 1'b0, 1'b1, best);
    cycles(BIAS_CYCLES);
    wait_locked(500, waited);
    $display("  on frequency: phase %.0f ps, locked %0d", 1.0e12 * model.phase_error * REFERENCE_PERIOD, dut.locked);
    check(dut.locked == (model.phase_error >= 0.0 ? model.phase_error * REFERENCE_PERIOD * 1.0e9 <= lag_zone_ns(CORNER_TT)
                                                   : -model.phase_error * REFERENCE_PERIOD * 1.0e9 <= lead_zone_ns(CORNER_TT)),
          "on frequency: locked exactly when in phase");
    // settled and brought into phase, the same dead loop reads locked: neither check can tell it from a live one
    model.bias_level = 1.0;
    model.divider_phase = model.divider_phase + model.phase_error;
    wait_locked(500, waited);
    $display("  brought into phase: locked %0d after %0d cycles", dut.locked, waited);
    check(dut.locked, "on frequency and in phase: locked");
    end_case();
  endtask

  // at the table's largest step: the search lands on the faster band of the pair, and the slower one, 2 % slow, is
  // nearer
  task automatic pair_case;
    logic [31:0] value;
    bit   held;
    bit   lo_seen;
    int   waited;
    int   slower;
    real  temperature;
    slower = 1;
    for (int code = 2; code < BANDS; code++)
      if (band_hz(code - 1) / band_hz(code) > band_hz(slower - 1) / band_hz(slower))
        slower = code;
    begin_case($sformatf("the neighbour check keeps the closer band of the pair (N = 16, bands %0d and %0d)", slower - 1, slower));
    temperature = 100.0 * (0.98 * 16 * REFERENCE_HZ / band_hz(slower) - 1.0);
    reset_loop();
    model.temperature_pct = temperature;
    start_loop(16, 1'b0, 1'b0, 0);
    wait_calibration(BUDGET_CYCLES, held, lo_seen);
    bus_read(STATUS, value);
    check(value[CAL_DONE] && !value[CAL_FAIL], "cal_done and no cal_fail");
    check_band(16 * REFERENCE_HZ, temperature);
    check(band == 6'(slower), "the slower band is kept over the faster");
    wait_locked(BUDGET_CYCLES, waited);
    check(dut.locked, "locks on the slower band");
    end_case();
  endtask

  // cal_fail is judged in counts at either end of the bands
  task automatic band_end_case(input string name, input real miss, input bit expect_fail);
    logic [31:0] value;
    bit   held;
    bit   lo_seen;
    int   waited;
    int   divide;
    int   code;
    int   never_locked;
    int   index;
    begin_case(name);
    for (index = 0; index < 2; index++) begin
      divide = index == 0 ? 8 : 16;
      code = index == 0 ? 63 : 0;
      reset_loop();
      // the slowest band fast at N = 8, the fastest band slow at N = 16
      model.temperature_pct = 100.0 * ((index == 0 ? 1.0 + miss : 1.0 - miss) * divide * REFERENCE_HZ / band_hz(code) - 1.0);
      start_loop(divide, 1'b0, 1'b0, 0);
      wait_calibration(BUDGET_CYCLES, held, lo_seen);
      bus_read(STATUS, value);
      $display("  N = %0d, band %0d %.1f %% off: cal_done %0d, cal_fail %0d", divide, band,
               100.0 * band_miss(band, divide * REFERENCE_HZ, model.temperature_pct), value[CAL_DONE], value[CAL_FAIL]);
      check(value[CAL_DONE] && band == code, $sformatf("N = %0d: the end band %0d is chosen", divide, code));
      check(value[CAL_FAIL] == expect_fail, $sformatf("N = %0d: cal_fail %s", divide, expect_fail ? "set" : "clear"));
      if (expect_fail) begin
        never_locked = 1;
        repeat (500) begin
          @(posedge tick);
          if (!(preset && pd_rst) || dut.locked)
            never_locked = 0;
        end
        check(never_locked == 1, $sformatf("N = %0d: preset and pd_rst held, never locked", divide));
      end else begin
        wait_locked(BUDGET_CYCLES, waited);
        check(dut.locked, $sformatf("N = %0d: locks", divide));
      end
    end
    end_case();
  endtask

  // Both pumps dead and the ring a little off: the count alone passes these offsets, the phase check must not. The
  // phase walks through the whole cycle, 20 ps a cycle at 0.1 % off (a walk in 1000 cycles, slower at first while
  // the filtered bias still settles), so each run walks it several times; lockdet's zones of every corner. The
  // case checks that locked is never seen; the longest clean run is printed, not judged: at ss, 0.1 % slow it
  // reaches 153 cycles, past the 131 that locked needs, and locked is missed there only because the count since
  // release reaches a difference of 2 inside that run (design notes, "Dead loop at ss, 0.1 % off").
  task automatic dead_pumps_case;
    int   best;
    int   lock_seen;
    int   run;
    int   longest;
    int   walks;
    int   length;
    real  offsets[6];
    begin_case("both pumps dead, the ring 0.1, 0.2 and 1 % off either way, never locked (N = 16, every corner's zones)");
    best = nearest_band(16 * REFERENCE_HZ, 0.0);
    offsets[0] = 0.001;
    offsets[1] = -0.001;
    offsets[2] = 0.002;
    offsets[3] = -0.002;
    offsets[4] = 0.01;
    offsets[5] = -0.01;
    for (int corner = 0; corner < CORNERS; corner++)
      foreach (offsets[k]) begin
        length = DEAD_CYCLES;
        model.zone_corner = corner;
        reset_loop();
        model.pumps_live = 1'b0;
        model.temperature_pct = 100.0 * ((1.0 + offsets[k]) * 16 * REFERENCE_HZ / band_hz(best) - 1.0);
        start_loop(16, 1'b0, 1'b1, best);
        cycles(BIAS_CYCLES);
        lock_seen = 0;
        run = 0;
        longest = 0;
        repeat (length) begin
          @(posedge tick);
          if (dut.locked)
            lock_seen = 1;
          if (dut.state == dut.RUN && !dut.wide_synced)
            run++;
          else
            run = 0;
          if (run > longest)
            longest = run;
        end
        // one lost edge for each whole cycle walked
        walks = model.lost_edges;
        $display("  %s, %.1f %% off: released %0d, %0d whole cycles walked, longest clean run %0d cycles, locked seen %0d,",
                 corner_name(corner), 100.0 * offsets[k], !preset, walks, longest, lock_seen);
        $display("    clk_out cycles %.0f over %0d cycles", model.clk_out_cycles, length);
        check(!preset && lock_seen == 0, $sformatf("%s, %.1f %% off: never locked", corner_name(corner), 100.0 * offsets[k]));
        check(model.clk_out_cycles == 0.0, $sformatf("%s, %.1f %% off: no clk_out cycle", corner_name(corner), 100.0 * offsets[k]));
        check(walks >= 2, $sformatf("%s, %.1f %% off: the phase walked through the whole cycle at least twice",
                                    corner_name(corner), 100.0 * offsets[k]));
        check(longest > 0, $sformatf("%s, %.1f %% off: the phase passed through the clean zone", corner_name(corner),
                                     100.0 * offsets[k]));
      end
    model.zone_corner = CORNER_TT;
    end_case();
  endtask

  // A lone 1 ns step of the reference's phase in lock, either way, with auto_recal set, and a step 0.3 ns beyond
  // the corner's wider zone, either way: wide is read for a cycle or a few (none where the 1 ns step stays inside
  // the zone, as at ss) and nothing else happens. Every corner's zones.
  task automatic phase_step_case;
    logic [31:0] value;
    bit   ok;
    bit   held;
    bit   gate_held;
    int   previous;
    int   wide_samples;
    real  steps[4];
    real  beyond;
    begin_case("a lone 1 ns reference phase step keeps locked and clk_out (N = 16, auto_recal, every corner's zones)");
    for (int corner = 0; corner < CORNERS; corner++) begin
      model.zone_corner = corner;
      beyond = (lag_zone_ns(corner) > lead_zone_ns(corner) ? lag_zone_ns(corner) : lead_zone_ns(corner)) + 0.3;
      steps[0] = 1.0;
      steps[1] = -1.0;
      steps[2] = beyond;
      steps[3] = -beyond;
      lock_at(16, 1'b1, ok);
      foreach (steps[k]) begin
        cycles(200);
        bus_write(STATUS, 32'h6);
        previous = searches;
        model.reference_step(steps[k]);
        held = 1'b1;
        gate_held = 1'b1;
        wide_samples = 0;
        repeat (300) begin
          @(posedge tick);
          if (!dut.locked)
            held = 1'b0;
          if (!clk_gate || !model.gate_open)
            gate_held = 1'b0;
          if (dut.wide_synced)
            wide_samples++;
        end
        bus_read(STATUS, value);
        $display("  %s, %+.2f ns: wide read in %0d cycles, locked held %0d, gate held %0d, lost_lock %0d, searches %0d",
                 corner_name(corner), steps[k], wide_samples, held, gate_held, value[LOST_LOCK], searches - previous);
        check((wide_samples >= 1 || k < 2) && wide_samples < 8,
              $sformatf("%s, %+.2f ns: wide read in a lone cycle or a few", corner_name(corner), steps[k]));
        check(held, $sformatf("%s, %+.2f ns: locked held", corner_name(corner), steps[k]));
        check(gate_held, $sformatf("%s, %+.2f ns: clk_out kept running", corner_name(corner), steps[k]));
        check(!value[LOST_LOCK] && value[LOCKED], $sformatf("%s, %+.2f ns: no lost_lock", corner_name(corner), steps[k]));
        check(searches == previous, $sformatf("%s, %+.2f ns: no search", corner_name(corner), steps[k]));
      end
    end
    model.zone_corner = CORNER_TT;
    end_case();
  endtask

  // A persistent phase fault in lock: a current drawn from Cint (or fed to it) holds the live loop 2 ns late (or
  // early), beyond every zone; lock is lost, clk_out stops, and locked does not return while the fault lasts.
  // Without auto_recal no search follows; with it, one search, which keeps auto_recal.
  task automatic persistent_fault_case;
    logic [31:0] value;
    bit   ok;
    bit   relocked;
    int   previous;
    int   waited;
    int   fell;
    real  offset_ns;
    real  leaks[2];
    begin_case("a persistent 2 ns phase fault loses lock and stops clk_out (N = 16, every corner's zones)");
    offset_ns = 2.0;
    // the integral pump's charge each cycle balances the leak: Ii x code x 2 ns = leak x T
    leaks[0] = INTEGRAL_UNIT * 16 * offset_ns * 1.0e-9 / REFERENCE_PERIOD;
    leaks[1] = -leaks[0];
    for (int corner = 0; corner < CORNERS; corner++) begin
      model.zone_corner = corner;
      check(offset_ns > lag_zone_ns(corner) && offset_ns > lead_zone_ns(corner),
            $sformatf("%s: the fault's 2 ns lies beyond both zones", corner_name(corner)));
      foreach (leaks[k]) begin
        lock_at(16, 1'b0, ok);
        cycles(200);
        bus_write(STATUS, 32'h6);
        previous = searches;
        model.leak_a = leaks[k];
        fell = -1;
        waited = 0;
        while (fell < 0 && waited < 500) begin
          @(posedge tick);
          waited++;
          if (!dut.locked)
            fell = waited;
        end
        cycles(20);
        check(fell > 0 && !clk_gate && !model.gate_open, $sformatf("%s, %s: lock lost and clk_out stopped",
                                                                    corner_name(corner), k == 0 ? "late" : "early"));
        relocked = 1'b0;
        repeat (1500) begin
          @(posedge tick);
          if (dut.locked)
            relocked = 1'b1;
        end
        bus_read(STATUS, value);
        $display("  %s, %s: leak %.2f uA, lock lost %0d cycles after the fault, phase %.2f ns, lost_lock %0d,",
                 corner_name(corner), k == 0 ? "late" : "early", 1.0e6 * leaks[k], fell,
                 1.0e9 * model.phase_error * REFERENCE_PERIOD, value[LOST_LOCK]);
        $display("    locked again %0d, searches %0d", relocked, searches - previous);
        check(value[LOST_LOCK], $sformatf("%s, %s: lost_lock set", corner_name(corner), k == 0 ? "late" : "early"));
        check(!relocked, $sformatf("%s, %s: locked does not return while the fault lasts", corner_name(corner),
                                   k == 0 ? "late" : "early"));
        check(searches == previous, $sformatf("%s, %s: no search without auto_recal", corner_name(corner),
                                              k == 0 ? "late" : "early"));
      end
    end
    model.zone_corner = CORNER_TT;

    // with auto_recal: one search on the same band, auto_recal kept, no lock and no further search
    lock_at(16, 1'b1, ok);
    cycles(200);
    previous = searches;
    model.leak_a = leaks[0];
    relocked = 1'b0;
    waited = 0;
    while (searches == previous && waited < 500) begin
      @(posedge tick);
      waited++;
    end
    wait_calibration(BUDGET_CYCLES, ok, ok);
    repeat (2000) begin
      @(posedge tick);
      if (dut.locked)
        relocked = 1'b1;
    end
    bus_read(CTRL, value);
    $display("  auto_recal: %0d searches, band %0d, locked again %0d, auto_recal %0d", searches - previous, band, relocked,
             value[2]);
    check(searches == previous + 1, "auto_recal: the lost lock starts one search");
    check(!relocked, "auto_recal: locked does not return while the fault lasts");
    check(value[2], "auto_recal: a lost-lock search on the same band keeps auto_recal");
    end_case();
  endtask

  // auto_recal moves the band: clk_out closes before the loop opens and stays low until lock returns
  task automatic gate_case;
    bit   ok;
    int   first;
    int   previous;
    int   waited;
    int   open_in_search;
    int   faults_before;
    real  cycles_locked;
    begin_case("clk_out stays low through an auto_recal search, and stops before en falls (N = 16)");
    faults_before = gate_faults;
    lock_at(16, 1'b1, ok);
    cycles(20);
    check(clk_gate && model.gate_open && model.clk_out_cycles > 0.0, "clk_out runs once locked");
    first = band;
    previous = searches;
    model.temperature_pct = 100.0 * (16 * REFERENCE_HZ / band_hz(first + 4) - 1.0);
    open_in_search = 0;
    waited = 0;
    while (!(searches == previous + 1 && dut.locked) && waited < 2 * BUDGET_CYCLES) begin
      @(posedge tick);
      waited++;
      if (searches != previous && !dut.locked && model.gate_open && (preset || band != first))
        open_in_search++;
    end
    cycles_locked = model.clk_out_cycles;
    cycles(20);
    $display("  band %0d, then %0d; gate open in %0d cycles of the search", first, band, open_in_search);
    check(searches == previous + 1 && dut.locked, "the search runs and the loop relocks");
    check(open_in_search == 0, "no clk_out cycle while the search runs");
    check(clk_gate && model.clk_out_cycles > cycles_locked, "clk_out runs again once locked");
    // enable cleared while locked: the gate closes before en falls
    bus_write(CTRL, 32'h0);
    cycles(10);
    check(!en && !clk_gate && !model.gate_open, "a cleared enable stops clk_out and the loop");
    check(gate_faults == faults_before, "the gate closes before the band, N, preset or en moves");
    end_case();
  endtask

  // a DIV write while locked opens the loop through the gate and searches again with the new codes
  task automatic divide_write_case;
    bit   ok;
    bit   held;
    bit   lo_seen;
    int   previous;
    int   waited;
    int   faults_before;
    begin_case("a DIV write while locked starts a new search with the new codes (N = 16, then 12)");
    faults_before = gate_faults;
    lock_at(16, 1'b0, ok);
    previous = searches;
    bus_write(DIV, 32'd12);
    bus_write(PUMP, 32'd12 | (32'd12 << 8));
    cycles(20);
    check(searches == previous + 1, "the write starts a search");
    wait_calibration(BUDGET_CYCLES, held, lo_seen);
    check_band(12 * REFERENCE_HZ, 0.0);
    wait_locked(BUDGET_CYCLES, waited);
    check(dut.locked && n == 5'd12 && prop_code == 5'd12 && int_code == 5'd12, "locks at N = 12 with codes 12");
    check(gate_faults == faults_before, "the gate closes before N moves");
    end_case();
  endtask

  // every case above ran under the gate monitor
  task automatic gate_monitor_case;
    begin_case("clk_out's gate over every case: open only in lock, closed before any move");
    $display("  %0d gate faults", gate_faults);
    check(gate_faults == 0, "no gate fault in any case");
    end_case();
  endtask

  initial begin
    lock_case(8);
    lock_case(12);
    lock_case(16);
    failing_case();
    illegal_n_case();
    slip_case();
    drift_case();
    forced_case();
    auto_recal_case();
    neighbour_case();
    off_frequency_case();
    band_end_case("band ends, a 4 % miss is accepted", 0.04, 1'b0);
    band_end_case("band ends, a 7 % miss is refused", 0.07, 1'b1);
    pair_case();
    dead_pumps_case();
    phase_step_case();
    persistent_fault_case();
    gate_case();
    divide_write_case();
    gate_monitor_case();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
