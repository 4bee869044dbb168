// The loop model's typical-corner parameters, from the loop table of the architecture.
// Kv follows the band's frequency, so both gains are given at 800 MHz.

localparam real REFERENCE_HZ = 50.0e6;
localparam real REFERENCE_PERIOD = 1.0 / REFERENCE_HZ;

// bands at vmid: the drawn ring's table from the typical fit
`include "band_table.svh"
localparam int BANDS = 64;

function automatic real band_hz(input int code);
  return band_table_hz(code);
endfunction

// tuning
localparam real KV_REFERENCE_HZ = 800.0e6;
localparam real KV_HIGH = 430.0e6;
localparam real KV_LOW = 110.0e6;

// pumps and filter
localparam real PROPORTIONAL_UNIT = 6.25e-6;
localparam real INTEGRAL_UNIT = 1.25e-6;
localparam real RP = 13.6e3;
localparam real CINT = 37.0e-12;

// supply, vmid and window comparators
localparam real VDD = 1.8;
localparam real VMID = 0.9;
localparam real WINDOW = 0.3;

// settling
localparam real PRESET_TAU = 0.2e-6;
localparam real BIAS_TAU_SHORTED = 0.4e-6;
localparam real BIAS_TAU_FILTERED = 40.0e-6;
localparam real BAND_TAU = 20.0e-9;

// the phase check: lockdet opens one window a cycle at the detector pulse's rise (the earlier edge) and reads wide,
// about 2.1 ns after that edge, when the pulse outlasts the corner's lag or lead zone
`include "lockdet_zones.svh"
localparam real PHASE_SAMPLE_NS = 2.1;

// clk_out's gate: taken into clk_out's domain by two flip-flops at 800 MHz, in ns
localparam real GATE_DELAY_NS = 2.5;

// divider output to the logic, and comparator output delay, in ns
localparam real DIVIDER_DELAY_NS = 0.6;
localparam real WINDOW_DELAY_NS = 3.0;
