// The C program runs in its own thread and hands one bus operation at a time through a mailbox: on a ref_clk edge
// bringup_exchange completes the operation in hand and blocks until the program posts the next, which this shim
// then carries out over the following edges (Verilator cannot suspend an imported function across clock edges).
module bus_master (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [2:0]  plan,

  output logic        psel,
  output logic        penable,
  output logic        pwrite,
  output logic [4:0]  paddr,
  output logic [31:0] pwdata,
  input  logic [31:0] prdata,

  output logic [3:0]  mark,
  output logic        done,
  output logic [7:0]  failures
);

  import "DPI-C" function void bringup_begin(input int plan);
  import "DPI-C" function void bringup_exchange(input int cycle, input int result, output int op,
                                                output int address, output int data);

  // the logic's reset synchroniser releases two cycles after rst_n
  localparam int START_CYCLES = 4;

  // operations, numbered as in the simulation's platform layer
  localparam int OP_READ = 1;
  localparam int OP_WRITE = 2;
  localparam int OP_WAIT = 3;
  localparam int OP_MARK = 4;
  localparam int OP_DONE = 5;

  typedef enum logic [2:0] {
    BEGIN,
    FETCH,
    SETUP,
    ACCESS,
    WAIT,
    FINISHED
  } state_t;

  state_t      state;
  logic [31:0] cycle;
  logic [31:0] remaining;

  // takes the next operation; a bus access starts on this edge
  task automatic next_operation(input logic [31:0] result);
    int op;
    /* verilator lint_off UNUSEDSIGNAL */
    int address;
    /* verilator lint_on UNUSEDSIGNAL */
    int data;
    bringup_exchange(int'(cycle), int'(result), op, address, data);
    case (op)
      OP_READ, OP_WRITE: begin
        psel   <= 1'b1;
        pwrite <= op == OP_WRITE;
        paddr  <= address[4:0];
        pwdata <= data;
        state  <= SETUP;
      end
      OP_WAIT: begin
        remaining <= data;
        state     <= WAIT;
      end
      OP_MARK: begin
        mark  <= data[3:0];
        state <= FETCH;
      end
      OP_DONE: begin
        failures <= data[7:0] | {7'd0, |data[31:8]};
        done     <= 1'b1;
        state    <= FINISHED;
      end
      default: begin
        $display("bus_master: unknown operation %0d", op);
        failures <= 8'hff;
        done     <= 1'b1;
        state    <= FINISHED;
      end
    endcase
  endtask

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state     <= BEGIN;
      cycle     <= '0;
      remaining <= '0;
      psel      <= 1'b0;
      penable   <= 1'b0;
      pwrite    <= 1'b0;
      paddr     <= '0;
      pwdata    <= '0;
      mark      <= '0;
      done      <= 1'b0;
      failures  <= '0;
    end else begin
      cycle <= cycle + 1'b1;
      case (state)
        BEGIN:
          if (cycle == 32'(START_CYCLES)) begin
            bringup_begin(int'(plan));
            next_operation('0);
          end
        FETCH:
          next_operation('0);
        SETUP: begin
          penable <= 1'b1;
          state   <= ACCESS;
        end
        ACCESS: begin
          // the slave takes the write on this edge; read data is sampled here
          psel    <= 1'b0;
          penable <= 1'b0;
          pwrite  <= 1'b0;
          next_operation(prdata);
        end
        WAIT:
          if (remaining <= 32'd1)
            next_operation('0);
          else
            remaining <= remaining - 1'b1;
        default: ;
      endcase
    end

endmodule
