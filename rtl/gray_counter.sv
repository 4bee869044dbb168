module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             count_rst_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  // the divided clock stops while the ring is off, so the release waits for its first edges
  reset_synchroniser release_sync (
    .clk       (clk),
    .rst_n     (rst_n),
    .sync_rst_n(count_rst_n)
  );

  assign count_next = count + 1'b1;

  // gray is a flop of its own, so one bit changes an edge at the sampling side
  always_ff @(posedge clk or negedge count_rst_n)
    if (!count_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
