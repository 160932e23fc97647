// Start-up sequencer

module elmwood_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        enable,
  input  logic        restart,
  input  logic        auto_relock,
  input  logic        band_override,
  input  logic [4:0]  band_value,
  input  logic        cp_override,
  input  logic [2:0]  cp_value,
  input  logic        locked,
  input  logic        lost,
  input  logic        cal_done,
  output logic [2:0]  state,
  output logic [2:0]  state_next,
  output logic        lock_enable,
  output logic        cal_start,
  output logic        cal_abort,
  output logic        calibrated,
  output logic        lost_lock_set,
  output logic        pfd_hold,
  output logic [2:0]  preset,
  output logic [4:0]  band,
  output logic [2:0]  cp_code,
  output logic [4:0]  found_band,
  output logic [2:0]  found_cp
);

  `include "elmwood_gain_rule.svh"

  localparam logic [2:0] BIAS  = 3'd0;
  localparam logic [2:0] BAND  = 3'd1;
  localparam logic [2:0] GAIN  = 3'd2;
  localparam logic [2:0] CLOSE = 3'd3;
  localparam logic [2:0] LOCK  = 3'd4;
  localparam logic [2:0] CAL   = 3'd5;
  localparam logic [2:0] RUN   = 3'd6;
  localparam logic [2:0] FAIL  = 3'd7;

  localparam logic [2:0] TAP_OFF    = 3'b000;
  localparam logic [2:0] TAP_LOW    = 3'b001;
  localparam logic [2:0] TAP_MIDDLE = 3'b010;
  localparam logic [2:0] TAP_HIGH   = 3'b100;

  localparam logic [11:0] BAND_CYCLES = 12'd512;
  localparam logic [11:0] GAIN_CYCLES = 12'd2048;
  localparam logic [15:0] BAND_TARGET = 16'd512;
  localparam logic [10:0] BIAS_WAIT   = 11'd1248;
  localparam logic [10:0] BAND_SETTLE = 11'd16;
  localparam logic [10:0] TAP_SETTLE  = 11'd127;
  localparam logic [4:0]  BAND_START  = 5'd16;
  localparam logic [4:0]  BAND_LAST   = 5'd31;
  localparam logic [14:0] LOCK_LIMIT  = 15'd16383;

  typedef enum logic [1:0] {SETTLE, MEASURE, WAIT} step_t;

  step_t       step;
  logic [10:0] timer;
  logic [14:0] lock_timer;
  logic        retried;
  logic [2:0]  trial;
  logic [4:0]  band_found;
  logic [4:0]  band_try;
  logic [15:0] count_found;
  logic [15:0] count_low;
  logic [15:0] count_high;
  logic [15:0] error_found;
  logic [15:0] error_other;
  logic [12:0] difference;
  logic [4:0]  band_next;
  logic [4:0]  band_kept;
  logic [10:0] settle_last;

  logic        count_start;
  logic [11:0] count_cycles;
  logic        count_busy;
  logic        count_done;
  logic [15:0] count_value;

  elmwood_counter counter (
    .clk(clk), .rst_n(rst_n), .start(count_start), .cycles(count_cycles), .count_clk(fb),
    .busy(count_busy), .done(count_done), .value(count_value)
  );

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  assign count_cycles = (state == GAIN) ? GAIN_CYCLES : BAND_CYCLES;
  assign settle_last  = (state == GAIN) ? TAP_SETTLE : BAND_SETTLE - 11'd1;
  assign count_start  = (step == MEASURE) && !count_busy;
  assign error_found  = distance(count_found, BAND_TARGET);
  assign error_other  = distance(count_value, BAND_TARGET);
  assign difference   = count_high[12:0] - count_low[12:0];

  assign lock_enable = (state == LOCK) || (state == CAL) || (state == RUN);
  assign found_band  = band_found;

  // next state
  always_comb begin
    state_next = state;
    if (!enable || restart)
      state_next = BIAS;
    else
      case (state)
        BIAS:  if (timer == BIAS_WAIT - 11'd1) state_next = BAND;
        BAND:  if (step == WAIT && count_done && (trial == 3'd6 ||
                   (trial == 3'd5 && (count_value == BAND_TARGET ||
                                      (count_value > BAND_TARGET && band_try == BAND_LAST) ||
                                      (count_value < BAND_TARGET && band_try == 5'd0)))))
                 state_next = GAIN;
        GAIN:  if (step == SETTLE && trial == 3'd2 && timer == TAP_SETTLE)
                 state_next = (count_high > count_low && count_high - count_low < 16'd8192)
                              ? CLOSE : FAIL;
        CLOSE: state_next = LOCK;
        LOCK:  if (locked) state_next = calibrated ? RUN : CAL;
               else if (lock_timer == LOCK_LIMIT) state_next = retried ? FAIL : BAND;
        CAL:   if (lost) state_next = auto_relock ? BAND : FAIL;
               else if (cal_done) state_next = RUN;
        RUN:   if (lost && auto_relock) state_next = BAND;
        default: ;
      endcase
  end

  // band found after the seventh count
  assign band_next = (trial == 3'd6 && error_other < error_found) ? band_try : band_found;
  assign band_kept = (count_value > BAND_TARGET) ? band_try : band_found;

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= BIAS;
      step          <= SETTLE;
      timer         <= 11'd0;
      lock_timer    <= 15'd0;
      retried       <= 1'b0;
      trial         <= 3'd0;
      band_found    <= BAND_START;
      band_try      <= BAND_START;
      count_found   <= 16'd0;
      count_low     <= 16'd0;
      count_high    <= 16'd0;
      found_cp      <= 3'd3;
      calibrated    <= 1'b0;
      cal_start     <= 1'b0;
      cal_abort     <= 1'b0;
      lost_lock_set <= 1'b0;
      pfd_hold      <= 1'b1;
      preset        <= TAP_MIDDLE;
      band          <= BAND_START;
      cp_code       <= 3'd3;
    end else begin
      state         <= state_next;
      cal_start     <= 1'b0;
      cal_abort     <= 1'b0;
      lost_lock_set <= lost && (state == CAL || state == RUN);
      band          <= (state == BAND) ? band_try : (band_override ? band_value : band_found);
      cp_code       <= cp_override ? cp_value : found_cp;
      if (restart) begin
        calibrated <= 1'b0;
        retried    <= 1'b0;
      end else if (!enable) begin
        retried <= 1'b0;
      end

      if (state_next != state) begin
        step       <= SETTLE;
        timer      <= 11'd0;
        lock_timer <= 15'd0;
        trial      <= 3'd0;
        if (state == CAL && !cal_done)
          cal_abort <= 1'b1;

        // outputs on entry
        case (state_next)
          BIAS, FAIL: begin
            pfd_hold <= 1'b1;
            preset   <= TAP_MIDDLE;
          end
          BAND: begin
            pfd_hold   <= 1'b1;
            preset     <= TAP_MIDDLE;
            band_found <= 5'd0;
            band_try   <= BAND_START;
            if (state == LOCK)
              retried <= 1'b1;
          end
          GAIN: begin
            preset     <= TAP_LOW;
            band_found <= band_next;
          end
          CLOSE: begin
            preset   <= TAP_OFF;
            found_cp <= gain_rule(difference);
          end
          LOCK:
            pfd_hold <= 1'b0;
          CAL:
            cal_start <= 1'b1;
          RUN: begin
            calibrated <= 1'b1;
            retried    <= 1'b0;
          end
          default: ;
        endcase
      end else begin
        case (state)
          BIAS:
            timer <= (enable && !restart) ? timer + 11'd1 : 11'd0;
          LOCK:
            lock_timer <= lock_timer + 15'd1;

          // settle, count, then the step of BAND or GAIN
          BAND, GAIN:
            case (step)
              SETTLE: begin
                timer <= timer + 11'd1;
                if (timer == settle_last && !(state == GAIN && trial == 3'd2))
                  step <= MEASURE;
              end
              MEASURE:
                if (!count_busy)
                  step <= WAIT;
              default:
                if (count_done) begin
                  step  <= SETTLE;
                  timer <= 11'd0;
                  trial <= trial + 3'd1;

                  // BAND: five bits from the MSB, then the band found and its neighbour
                  if (state == BAND && trial < 3'd5) begin
                    band_found <= band_kept;
                    band_try   <= (trial < 3'd4) ? band_kept | (5'd8 >> trial) : band_kept;
                  end else if (state == BAND) begin
                    count_found <= count_value;
                    band_try    <= (count_value > BAND_TARGET) ? band_try + 5'd1
                                                               : band_try - 5'd1;

                  // GAIN: low tap, high tap, then back to the middle tap before CLOSE
                  end else if (trial == 3'd0) begin
                    count_low <= count_value;
                    preset    <= TAP_HIGH;
                  end else begin
                    count_high <= count_value;
                    preset     <= TAP_MIDDLE;
                  end
                end
            endcase
          default: ;
        endcase
      end
    end

endmodule
