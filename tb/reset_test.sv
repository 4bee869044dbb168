`timescale 1ns / 1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        lo = 1'b1;
  logic        hi = 1'b0;
  logic        wide = 1'b0;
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
  wire         clk_gate;
  wire  [5:0]  band;
  wire  [4:0]  n;
  wire  [4:0]  prop_code;
  wire  [4:0]  int_code;

  int unknowns = 0;
  logic [4:0] addresses[5] = '{5'h00, 5'h04, 5'h08, 5'h0C, 5'h10};

  always #10 ref_clk = ~ref_clk;
  always #3.3 div_clk = ~div_clk;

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

  task automatic count(input string name, input logic [31:0] value, input int width);
    for (int bit_index = 0; bit_index < width; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
        unknowns++;
        $display("unknown: %s[%0d] = %b", name, bit_index, value[bit_index]);
      end
  endtask

  task automatic read(input logic [4:0] address);
    @(negedge ref_clk);
    psel = 1'b1;
    paddr = address;
    @(negedge ref_clk);
    penable = 1'b1;
    #1 count($sformatf("prdata at 0x%02h", address), prdata, 32);
    count($sformatf("pready at 0x%02h", address), {31'b0, pready}, 1);
    count($sformatf("pslverr at 0x%02h", address), {31'b0, pslverr}, 1);
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    #15 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1;
    count("prdata", prdata, 32);
    count("pready", {31'b0, pready}, 1);
    count("pslverr", {31'b0, pslverr}, 1);
    count("en", {31'b0, en}, 1);
    count("bypass", {31'b0, bypass}, 1);
    count("preset", {31'b0, preset}, 1);
    count("pd_rst", {31'b0, pd_rst}, 1);
    count("clk_gate", {31'b0, clk_gate}, 1);
    count("band", {26'b0, band}, 6);
    count("n", {27'b0, n}, 5);
    count("prop_code", {27'b0, prop_code}, 5);
    count("int_code", {27'b0, int_code}, 5);
    foreach (addresses[k])
      read(addresses[k]);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
