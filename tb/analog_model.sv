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

  // set by the bench
  real temperature_pct;
  bit  pumps_live;

  // loop state
  real vint;
  real bias_level;
  real ring_hz;
  real output_hz;
  real divider_phase;
  real reference_phase;
  real phase_error;
  int  pump_cycles;
  int  saturated_cycles;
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
    vint = 0.0;
    bias_level = 0.0;
    ring_hz = band_hz(32);
    output_hz = 0.0;
    divider_phase = 0.0;
    reference_phase = 0.0;
    phase_error = 0.0;
    pump_cycles = 0;
    saturated_cycles = 0;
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

  always @(posedge tick) begin : cycle
    real divide;
    real on_time;
    real kick;
    real start;
    real advance;
    real when_ns;
    real direction;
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

    // tristate detector: a reset detector starts on the divider's next edge
    if (pd_rst || !en)
      reference_phase = $ceil(divider_phase);
    else if (reference_present)
      reference_phase = reference_phase + 1.0;
    phase_error = reference_phase - divider_phase;
    if (phase_error > 1.0) begin
      reference_phase = divider_phase + 1.0;
      phase_error = 1.0;
      saturated_cycles++;
    end else if (phase_error < -1.0) begin
      reference_phase = divider_phase - 1.0;
      phase_error = -1.0;
      saturated_cycles++;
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

    // the detector's pulse at the window after the edge: up after a late feedback edge, dn after an early one
    outlasts = !pd_rst && en && (phase_error < 0.0 ? -phase_error : phase_error) * REFERENCE_PERIOD * 1.0e9
               + DETECTOR_RESET_NS > PHASE_WINDOW_NS;
    if (outlasts)
      last_wide_ns = $realtime;
    wide <= #(PHASE_WINDOW_NS) outlasts;

    // clk_out: its gate follows clk_gate after the output domain's synchroniser
    gate_open <= #(GATE_DELAY_NS) clk_gate;
    if (gate_open)
      clk_out_cycles = clk_out_cycles + output_hz * REFERENCE_PERIOD;

    lo <= #(WINDOW_DELAY_NS) vint < VMID - WINDOW;
    hi <= #(WINDOW_DELAY_NS) vint > VMID + WINDOW;
  end

endmodule
