module clockgen_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic        lo,
  input  logic        hi,
  input  logic        wide,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        en,
  output logic        bypass,
  output logic        preset,
  output logic        pd_rst,
  output logic        clk_gate,
  output logic [5:0]  band,
  output logic [4:0]  n,
  output logic [4:0]  prop_code,
  output logic [4:0]  int_code
);

  // sequence lengths in reference cycles
  localparam int BIAS_CYCLES = 150;
  localparam int SEARCH_STEPS = 6;
  localparam int COUNT_CYCLES = 64;
  localparam int NEIGHBOUR_CYCLES = 128;
  localparam int LOCK_CYCLES = 128;
  localparam int GUARD_CYCLES = 4;
  localparam int ACCEPT_COUNTS = 6;
  // the phase check's sample reaches the sequencer through lockdet's flop and a two-flop synchroniser
  localparam int PHASE_LATENCY = 3;
  // once locked, lock is lost when wide is read in this many of the last PERSIST_CYCLES cycles
  localparam int PERSIST_CYCLES = 16;
  localparam int PERSIST_LIMIT = 8;

  // ten bits hold a 128-cycle count of a divided clock up to 400 MHz
  localparam int COUNT_WIDTH = 10;
  localparam int TIMER_WIDTH = 8;
  localparam int PERSIST_WIDTH = $clog2(PERSIST_CYCLES + 1);

  localparam logic [4:0] CTRL_ADDRESS   = 5'h00;
  localparam logic [4:0] DIV_ADDRESS    = 5'h04;
  localparam logic [4:0] PUMP_ADDRESS   = 5'h08;
  localparam logic [4:0] BAND_ADDRESS   = 5'h0C;
  localparam logic [4:0] STATUS_ADDRESS = 5'h10;

  localparam logic [4:0] N_MIN = 5'd8;
  localparam logic [4:0] N_MAX = 5'd16;
  localparam logic [4:0] N_RESET = 5'd16;

  localparam logic [TIMER_WIDTH-1:0] BIAS_TIMER      = TIMER_WIDTH'(BIAS_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] GUARD_TIMER     = TIMER_WIDTH'(GUARD_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] COUNT_TIMER     = TIMER_WIDTH'(COUNT_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] NEIGHBOUR_TIMER = TIMER_WIDTH'(NEIGHBOUR_CYCLES - 1);
  // the lock run also covers the samples still in flight when it starts
  localparam logic [TIMER_WIDTH-1:0] LOCK_TIMER      = TIMER_WIDTH'(LOCK_CYCLES + PHASE_LATENCY - 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_TARGET     = COUNT_WIDTH'(COUNT_CYCLES);
  localparam logic [COUNT_WIDTH-1:0] NEIGHBOUR_TARGET = COUNT_WIDTH'(NEIGHBOUR_CYCLES);
  localparam logic [COUNT_WIDTH-1:0] ACCEPT_LIMIT     = COUNT_WIDTH'(ACCEPT_COUNTS);
  localparam logic [PERSIST_WIDTH-1:0] PERSIST_THRESHOLD = PERSIST_WIDTH'(PERSIST_LIMIT);
  localparam logic [2:0] LAST_STEP  = 3'(SEARCH_STEPS - 1);
  localparam logic [2:0] FIRST_PAIR = 3'(SEARCH_STEPS);

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    SETTLE,
    COUNT,
    RUN,
    HOLD,
    GATE_OFF
  } state_t;

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] code);
    logic [COUNT_WIDTH-1:0] value;
    value[COUNT_WIDTH-1] = code[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count,
                                                      input logic [COUNT_WIDTH-1:0] target);
    return (count >= target) ? count - target : target - count;
  endfunction

  // reset and clock crossings
  logic                   ref_rst_n;
  logic [COUNT_WIDTH-1:0] div_gray;
  logic [COUNT_WIDTH-1:0] div_gray_synced;
  logic [COUNT_WIDTH-1:0] div_count;
  logic                   lo_synced;
  logic                   hi_synced;
  logic                   wide_synced;

  reset_synchroniser ref_reset (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .sync_rst_n(ref_rst_n)
  );

  gray_counter #(.WIDTH(COUNT_WIDTH)) divided_counter (
    .clk  (div_clk),
    .rst_n(rst_n),
    .gray (div_gray)
  );

  synchroniser #(.WIDTH(COUNT_WIDTH)) divided_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .data  (div_gray),
    .synced(div_gray_synced)
  );

  synchroniser #(.WIDTH(3)) window_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .data  ({lo, hi, wide}),
    .synced({lo_synced, hi_synced, wide_synced})
  );

  assign div_count = gray_to_binary(div_gray_synced);

  // bus decode
  logic bus_write;
  logic write_ctrl;
  logic write_div;
  logic write_pump;
  logic write_band;
  logic write_status;
  logic n_legal;

  assign bus_write    = psel & penable & pwrite;
  assign write_ctrl   = bus_write && paddr == CTRL_ADDRESS;
  assign write_div    = bus_write && paddr == DIV_ADDRESS;
  assign write_pump   = bus_write && paddr == PUMP_ADDRESS;
  assign write_band   = bus_write && paddr == BAND_ADDRESS;
  assign write_status = bus_write && paddr == STATUS_ADDRESS;
  assign n_legal      = pwdata[4:0] >= N_MIN && pwdata[4:0] <= N_MAX;
  assign pready       = 1'b1;
  assign pslverr      = 1'b0;

  // configuration registers
  logic       enable;
  logic       start;
  logic       force_enable;
  logic [5:0] force_band;
  logic       bad_n;
  logic [4:0] divide;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      enable       <= 1'b0;
      start        <= 1'b0;
      divide       <= N_RESET;
      prop_code    <= N_RESET;
      int_code     <= N_RESET;
      force_enable <= 1'b0;
      force_band   <= '0;
      bad_n        <= 1'b0;
    end else begin
      start <= write_ctrl & pwdata[0] & pwdata[1];
      if (write_ctrl)
        enable <= pwdata[0];
      if (write_div && n_legal)
        divide <= pwdata[4:0];
      if (write_pump) begin
        prop_code <= pwdata[4:0];
        int_code  <= pwdata[12:8];
      end
      if (write_band) begin
        force_enable <= pwdata[8];
        force_band   <= pwdata[21:16];
      end
      if (write_status && pwdata[5])
        bad_n <= 1'b0;
      if (write_div && !n_legal)
        bad_n <= 1'b1;
    end

  // sequencer, band search and lock detector
  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             step;
  logic [5:0]             result;
  logic [5:0]             first_band;
  logic [COUNT_WIDTH-1:0] first_error;
  logic [COUNT_WIDTH-1:0] window_start;
  logic                   drift_search;
  logic [5:0]             previous_band;
  logic [COUNT_WIDTH-1:0] lock_expected;
  logic [TIMER_WIDTH-1:0] lock_run;
  logic                   locked;
  logic                   lost_lock;
  logic                   drift;
  logic                   cal_done;
  logic                   cal_fail;
  logic                   auto_recal;
  logic                   restart;

  logic [COUNT_WIDTH-1:0] window_count;
  logic [COUNT_WIDTH-1:0] window_error;
  logic [COUNT_WIDTH-1:0] lock_difference;
  logic                   lock_within;
  logic                   window_event;
  logic                   drift_request;
  logic                   recal_request;
  logic [PERSIST_CYCLES-1:0] wide_history;
  logic [PERSIST_WIDTH-1:0]  wide_count;
  logic [PERSIST_WIDTH-1:0]  wide_recent;
  logic                      wide_persists;
  logic [5:0]             decided;
  logic [5:0]             next_trial;
  logic [5:0]             second_band;
  logic [5:0]             best_band;
  logic [COUNT_WIDTH-1:0] best_error;

  assign window_count    = div_count - window_start;
  assign window_error    = distance(window_count, NEIGHBOUR_TARGET);
  assign lock_difference = div_count - lock_expected;
  assign lock_within     = lock_difference == '0 || lock_difference == COUNT_WIDTH'(1) || lock_difference == '1;
  assign window_event    = locked && (lo_synced || hi_synced);
  assign drift_request   = lo_synced || hi_synced;
  assign recal_request   = auto_recal && locked && (!lock_within || wide_persists || drift_request);

  // the phase check's persistence: wide_history holds the previous samples in run (newest in bit 0) and
  // wide_count its ones, so wide_recent counts wide over the last PERSIST_CYCLES samples, this one included
  assign wide_recent   = wide_count - PERSIST_WIDTH'(wide_history[PERSIST_CYCLES-1]) + PERSIST_WIDTH'(wide_synced);
  assign wide_persists = wide_recent >= PERSIST_THRESHOLD;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      wide_history <= '0;
      wide_count   <= '0;
    end else if (state == RUN) begin
      wide_history <= {wide_history[PERSIST_CYCLES-2:0], wide_synced};
      wide_count   <= wide_recent;
    end else begin
      wide_history <= '0;
      wide_count   <= '0;
    end

  // binary search: a band at or above the target count is fast, so the next trial is slower
  assign decided    = (window_count >= COUNT_TARGET) ? band : result;
  assign next_trial = decided | (6'b100000 >> (step + 3'd1));

  // the second of the pair lies on the other side of the target from the first
  always_comb begin
    second_band = band;
    if (window_count > NEIGHBOUR_TARGET && band != 6'd63)
      second_band = band + 6'd1;
    else if (window_count < NEIGHBOUR_TARGET && band != 6'd0)
      second_band = band - 6'd1;
  end

  assign best_band  = (window_error < first_error) ? band : first_band;
  assign best_error = (window_error < first_error) ? window_error : first_error;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      step          <= '0;
      result        <= '0;
      band          <= '0;
      first_band    <= '0;
      first_error   <= '0;
      window_start  <= '0;
      drift_search  <= 1'b0;
      previous_band <= '0;
      lock_expected <= '0;
      lock_run      <= '0;
      locked        <= 1'b0;
      lost_lock     <= 1'b0;
      drift         <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      auto_recal    <= 1'b0;
      restart       <= 1'b0;
    end else begin
      // a legal DIV write while running starts a new search, as start does
      restart <= write_div && n_legal && state != IDLE;

      // status: a set wins over a clear in the same cycle
      if (write_status && pwdata[1])
        lost_lock <= 1'b0;
      if (write_status && pwdata[2])
        drift <= 1'b0;
      if (window_event)
        drift <= 1'b1;
      if (write_ctrl)
        auto_recal <= pwdata[2];

      if (!enable && state == RUN) begin
        // clk_out's gate closes before en falls
        state  <= GATE_OFF;
        timer  <= GUARD_TIMER;
        locked <= 1'b0;
      end else if (!enable && state != GATE_OFF) begin
        state  <= IDLE;
        locked <= 1'b0;
      end else if (start || restart) begin
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        locked        <= 1'b0;
        drift_search  <= 1'b0;
        if (state == RUN || state == GATE_OFF) begin
          // clk_out's gate closes before the loop is opened
          state <= GATE_OFF;
          timer <= GUARD_TIMER;
        end else begin
          state <= BIAS;
          timer <= BIAS_TIMER;
          if (force_enable)
            band <= force_band;
        end
      end else begin
        case (state)
          BIAS:
            if (timer != '0)
              timer <= timer - 1'b1;
            else if (force_enable) begin
              band          <= force_band;
              cal_done      <= 1'b1;
              state         <= RUN;
              lock_expected <= div_count + 1'b1;
              lock_run      <= '0;
              if (drift_search && force_band == previous_band)
                auto_recal <= 1'b0;
            end else begin
              state  <= SETTLE;
              timer  <= GUARD_TIMER;
              step   <= '0;
              result <= '0;
              band   <= 6'b100000;
            end

          SETTLE:
            if (timer != '0)
              timer <= timer - 1'b1;
            else begin
              state        <= COUNT;
              timer        <= (step < FIRST_PAIR) ? COUNT_TIMER : NEIGHBOUR_TIMER;
              window_start <= div_count;
            end

          COUNT:
            if (timer != '0)
              timer <= timer - 1'b1;
            else begin
              state <= SETTLE;
              timer <= GUARD_TIMER;
              step  <= step + 1'b1;
              if (step < LAST_STEP) begin
                result <= decided;
                band   <= next_trial;
              end else if (step == LAST_STEP) begin
                result <= decided;
                band   <= decided;
              end else if (step == FIRST_PAIR) begin
                first_band  <= band;
                first_error <= window_error;
                band        <= second_band;
              end else begin
                band     <= best_band;
                cal_done <= 1'b1;
                cal_fail <= best_error > ACCEPT_LIMIT;
                if (drift_search && best_band == previous_band)
                  auto_recal <= 1'b0;
                if (best_error > ACCEPT_LIMIT)
                  state <= HOLD;
                else begin
                  state         <= RUN;
                  lock_expected <= div_count + 1'b1;
                  lock_run      <= '0;
                end
              end
            end

          // clk_out's gate closes, then the bias and preset phase is repeated, so that Cint meets vmid with
          // the tail filter shorted and no trial band reaches the system; a cleared enable ends in idle
          GATE_OFF:
            if (timer != '0)
              timer <= timer - 1'b1;
            else if (!enable)
              state <= IDLE;
            else begin
              state <= BIAS;
              timer <= BIAS_TIMER;
            end

          // Before lock, the lock run needs the phase check clean throughout. Once locked, only a count
          // difference of 2 or wide in PERSIST_LIMIT of the last PERSIST_CYCLES samples loses lock; a lone
          // wide sample changes nothing.
          RUN:
            if (recal_request) begin
              // only a search that lo or hi asked for may clear auto_recal by returning the same band
              drift_search  <= drift_request;
              previous_band <= band;
              locked        <= 1'b0;
              cal_done      <= 1'b0;
              if (!lock_within || wide_persists)
                lost_lock <= 1'b1;
              state <= GATE_OFF;
              timer <= GUARD_TIMER;
            end else if (!lock_within) begin
              // both counts restart from the present sample
              lock_expected <= div_count + 1'b1;
              lock_run      <= '0;
              locked        <= 1'b0;
              if (locked)
                lost_lock <= 1'b1;
            end else if (locked && wide_persists) begin
              // the detector's pulse outlasted its window persistently: lock is lost, the run restarts, the count
              // goes on
              lock_expected <= lock_expected + 1'b1;
              lock_run      <= '0;
              locked        <= 1'b0;
              lost_lock     <= 1'b1;
            end else if (!locked && wide_synced) begin
              // the detector's pulse outlasted its window before lock: the lock run restarts, the count goes on
              lock_expected <= lock_expected + 1'b1;
              lock_run      <= '0;
            end else begin
              lock_expected <= lock_expected + 1'b1;
              if (lock_run == LOCK_TIMER)
                locked <= 1'b1;
              else
                lock_run <= lock_run + 1'b1;
            end

          default: ;
        endcase
      end
    end

  // analog controls from flops
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      en       <= 1'b0;
      bypass   <= 1'b0;
      preset   <= 1'b1;
      pd_rst   <= 1'b1;
      clk_gate <= 1'b0;
      n        <= N_RESET;
    end else begin
      en       <= state != IDLE;
      bypass   <= state == BIAS;
      preset   <= state != RUN && state != GATE_OFF;
      pd_rst   <= state != RUN && state != GATE_OFF;
      clk_gate <= state == RUN && locked;
      // a new N reaches the divider only once the loop is open
      if (state != RUN && state != GATE_OFF)
        n <= divide;
    end

  // read back
  always_comb begin
    prdata = '0;
    case (paddr)
      CTRL_ADDRESS: begin
        prdata[0] = enable;
        prdata[2] = auto_recal;
      end
      DIV_ADDRESS:
        prdata[4:0] = divide;
      PUMP_ADDRESS: begin
        prdata[4:0]  = prop_code;
        prdata[12:8] = int_code;
      end
      BAND_ADDRESS: begin
        prdata[5:0]   = band;
        prdata[8]     = force_enable;
        prdata[21:16] = force_band;
      end
      STATUS_ADDRESS:
        prdata[5:0] = {bad_n, cal_fail, cal_done, drift, lost_lock, locked};
      default: ;
    endcase
  end

  logic unused_data;
  assign unused_data = &{1'b0, pwdata[31:22], pwdata[15:13], pwdata[7:6]};

endmodule
