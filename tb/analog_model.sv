`timescale 1ns / 1ps

module analog_model (
  input  logic       tick,
  input  logic       reference_present,
  input  logic       en,
  input  logic       bypass,
  input  logic       preset,
  input  logic       pd_rst,
  input  logic [5:0] band,
  input  logic [4:0] n,
  input  logic [4:0] prop_code,
  input  logic [4:0] int_code,
  input  logic       clk_gate,
  output logic       div_clk,
  output logic       lo,
  output logic       hi,
  output logic       wide
);

  `include "analog_model.svh"

  // set by the bench: the bands' offset, live pumps, a current drawn from Cint (an integral pump's mismatch or a
  // leaky Cint, which holds a live loop at a static phase error), and lockdet's corner; power_up leaves the corner
  real temperature_pct;
  bit  pumps_live;
  real leak_a;
  int  zone_corner = CORNER_TT;

  // loop state
  real vint;
  real bias_level;
  real ring_hz;
  real output_hz;
  real divider_phase;
  real reference_phase;
  real phase_error;
  int  pump_cycles;
  // edges the detector lost because its pulse was still on: one for each whole cycle the phase walked
  int  lost_edges;
  real last_large_error_ns;
  real last_wide_ns;
  // clk_out's cycles while its gate is open, and those while the logic reads not locked or a search runs
  real clk_out_cycles;
  logic gate_open;

  function automatic real settle(input real value, input real target, input real tau);
    return value + (target - value) * (1.0 - $exp(-REFERENCE_PERIOD / tau));
  endfunction

  task automatic power_up;
    temperature_pct = 0.0;
    pumps_live = 1'b1;
    leak_a = 0.0;
    vint = 0.0;
    bias_level = 0.0;
    ring_hz = band_hz(32);
    output_hz = 0.0;
    divider_phase = 0.0;
    reference_phase = 0.0;
    phase_error = 0.0;
    pump_cycles = 0;
    lost_edges = 0;
    last_large_error_ns = 0.0;
    last_wide_ns = 0.0;
    clk_out_cycles = 0.0;
    gate_open = 1'b0;
    div_clk = 1'b0;
    lo = 1'b1;
    hi = 1'b0;
    wide = 1'b0;
  endtask

  initial power_up();

  // a step of the reference's phase at the detector, in ns: positive moves the reference edge earlier, so fb lags
  task automatic reference_step(input real step_ns);
    reference_phase = reference_phase + step_ns * 1.0e-9 * output_hz / ((n == 5'd0) ? 1.0 : real'(n));
  endtask

  always @(posedge tick) begin : cycle
    real divide;
    real on_time;
    real kick;
    real start;
    real advance;
    real when_ns;
    real direction;
    real pulse_ns;
    bit  stays_on;
    bit  outlasts;
    longint crossing;

    divide = (n == 5'd0) ? 1.0 : real'(n);

    // bias, with the tail filter shorted by bypass
    if (!en)
      bias_level = 0.0;
    else
      bias_level = settle(bias_level, 1.0, bypass ? BIAS_TAU_SHORTED : BIAS_TAU_FILTERED);

    ring_hz = settle(ring_hz, band_hz(int'(band)) * (1.0 + temperature_pct / 100.0), BAND_TAU);

    // preset ties vint to vmid, which the bias ladder holds only while enabled
    if (en && preset)
      vint = settle(vint, VMID, PRESET_TAU);

    output_hz = en ? ring_hz * bias_level * (1.0 + KV_HIGH / KV_REFERENCE_HZ * (vint - VMID)) : 0.0;
    if (output_hz < 0.0)
      output_hz = 0.0;

    // Tristate detector: a reset detector starts on the divider's next edge. phase_error is the later edge's delay
    // after the earlier one, in divided cycles, positive when fb follows ref (a lag, up). An edge that arrives while
    // the detector's pulse from that same input is still on is lost: the pulse stays on through the cycle, and the
    // phase error wraps by a whole cycle, so under a frequency offset it walks through the whole cycle again and
    // again. Without a reference edge the divider's edges hold dn on.
    stays_on = 1'b0;
    if (pd_rst || !en)
      reference_phase = $ceil(divider_phase);
    else if (reference_present)
      reference_phase = reference_phase + 1.0;
    phase_error = reference_phase - divider_phase;
    if (!pd_rst && en) begin
      if (!reference_present)
        stays_on = 1'b1;
      else begin
        while (phase_error >= 1.0) begin
          reference_phase = reference_phase - 1.0;
          phase_error = phase_error - 1.0;
          stays_on = 1'b1;
          lost_edges++;
        end
        while (phase_error <= -1.0) begin
          reference_phase = reference_phase + 1.0;
          phase_error = phase_error + 1.0;
          stays_on = 1'b1;
          lost_edges++;
        end
      end
    end
    if (phase_error > 0.5 || phase_error < -0.5)
      last_large_error_ns = $realtime;

    // pumps: the integral pump onto Cint, the proportional one through Rp as a phase kick
    kick = 0.0;
    if (en && !pd_rst && pumps_live && phase_error != 0.0 && output_hz > 0.0) begin
      pump_cycles++;
      direction = (phase_error > 0.0) ? 1.0 : -1.0;
      on_time = direction * phase_error * divide / output_hz;
      if (on_time > REFERENCE_PERIOD)
        on_time = REFERENCE_PERIOD;
      if (!preset) begin
        vint = vint + direction * INTEGRAL_UNIT * int_code * on_time / CINT;
        kick = direction * KV_LOW * output_hz / KV_REFERENCE_HZ * PROPORTIONAL_UNIT * prop_code * RP
               * on_time / divide;
      end
    end
    if (en && !preset)
      vint = vint - leak_a * REFERENCE_PERIOD / CINT;
    if (vint < 0.0)
      vint = 0.0;
    if (vint > VDD)
      vint = VDD;

    // divider edges over the coming cycle, at each half-cycle crossing of its phase
    start = divider_phase;
    advance = output_hz * REFERENCE_PERIOD / divide + kick;
    if (advance < 0.0)
      advance = 0.0;
    divider_phase = divider_phase + advance;
    if (advance > 0.0)
      for (crossing = longint'($floor(2.0 * start)) + 1; crossing <= longint'($floor(2.0 * divider_phase));
           crossing++) begin
        when_ns = (crossing / 2.0 - start) / advance * REFERENCE_PERIOD * 1.0e9 + DIVIDER_DELAY_NS;
        if (crossing % 2 == 0)
          div_clk <= #(when_ns) 1'b1;
        else
          div_clk <= #(when_ns) 1'b0;
      end

    // lockdet: one window a cycle from the pulse's rise; wide when the pulse outlasts the lag zone (up, fb late)
    // or the lead zone (dn, fb early), and whenever the pulse stays on through the cycle
    pulse_ns = (phase_error < 0.0 ? -phase_error : phase_error) * divide
               / ((output_hz > 0.0) ? output_hz : 1.0) * 1.0e9;
    if (pd_rst || !en)
      outlasts = 1'b0;
    else if (stays_on || output_hz <= 0.0)
      outlasts = 1'b1;
    else if (phase_error > 0.0)
      outlasts = pulse_ns > lag_zone_ns(zone_corner);
    else
      outlasts = pulse_ns > lead_zone_ns(zone_corner);
    if (outlasts)
      last_wide_ns = $realtime;
    wide <= #(PHASE_SAMPLE_NS) outlasts;

    // clk_out: its gate follows clk_gate after the output domain's synchroniser
    gate_open <= #(GATE_DELAY_NS) clk_gate;
    if (gate_open)
      clk_out_cycles = clk_out_cycles + output_hz * REFERENCE_PERIOD;

    lo <= #(WINDOW_DELAY_NS) vint < VMID - WINDOW;
    hi <= #(WINDOW_DELAY_NS) vint > VMID + WINDOW;
  end

endmodule
