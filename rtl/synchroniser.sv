module synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] synced
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage  <= '0;
      synced <= '0;
    end else begin
      stage  <= data;
      synced <= stage;
    end

endmodule
