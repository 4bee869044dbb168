// one input vector and one output vector for d_cosim, which takes the ports in the order Verilator gives them;
// the first pin of a vector in the deck is its most significant bit
module bringup_cosim (
  // ref_clk, rst_n, div_clk, lo, hi, wide, plan[1:0]
  input  logic [7:0]  pins_in,
  // en, bypass, preset, pd_rst, clk_gate, band[5:0], n[4:0], prop_code[4:0], int_code[4:0], done, failed
  output logic [27:0] pins_out
);

  logic        ref_clk;
  logic        rst_n;
  logic        div_clk;
  logic        lo;
  logic        hi;
  logic        wide;
  logic [1:0]  plan;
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
  logic        clk_gate;
  logic [5:0]  band;
  logic [4:0]  n;
  logic [4:0]  prop_code;
  logic [4:0]  int_code;
  logic [3:0]  mark;
  logic        done;
  logic [7:0]  failures;

  assign {ref_clk, rst_n, div_clk, lo, hi, wide, plan} = pins_in;
  assign pins_out = {en, bypass, preset, pd_rst, clk_gate, band, n, prop_code, int_code, done, failures != 8'd0};

  clockgen_ctrl logic_block (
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

  bus_master master (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    // the analog loop cannot kill its pumps, so the dead-loop case runs only against the loop model
    .plan    ({1'b0, plan}),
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

  logic unused;
  assign unused = &{1'b0, pready, pslverr, mark};

endmodule
