// Tile calibration

module elmwood_calibrate (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_clk,
  input  logic        start,
  input  logic        abort,
  input  logic [47:0] settings,
  output logic        active,
  output logic        done,
  output logic [7:0]  dac,
  output logic [1:0]  tile_range,
  output logic [1:0]  inj_str,
  output logic        inj_en,
  output logic        store,
  output logic [1:0]  store_ratio,
  output logic [7:0]  store_code,
  output logic [1:0]  store_range,
  output logic [7:0]  store_width,
  output logic        store_fail,
  output logic        count_ready,
  output logic [15:0] count_value
);

  localparam logic [11:0] FREE_CYCLES = 12'd384;
  localparam logic [11:0] LONG_CYCLES = 12'd1536;
  localparam logic [5:0]  SETTLE      = 6'd32;
  localparam logic [5:0]  SPAN        = 6'd32;

  typedef enum logic [4:0] {
    IDLE, RANGE_PICK, RANGE_WAIT, SEARCH_PICK, SEARCH_WAIT, LOWER_PICK, LOWER_WAIT, UPPER_PICK,
    UPPER_WAIT, HUNT_PICK, HUNT_WAIT, SCAN_LOWER, EDGE_LOWER_PICK, EDGE_LOWER_WAIT, SCAN_UPPER,
    EDGE_UPPER_PICK, EDGE_UPPER_WAIT, STORE
  } stage_t;

  typedef enum logic [2:0] {READY, SETTLING, START, WAIT, START_AGAIN, WAIT_AGAIN} test_t;

  stage_t            stage;
  test_t             test;
  logic [1:0]        ratio;
  logic [15:0]       target;
  logic [15:0]       long_target;
  logic [5:0]        timer;
  logic              long_count;
  logic              result_ready;
  logic              result_locked;
  logic [15:0]       result;

  logic              request;
  logic [7:0]        request_code;
  logic              request_long;

  logic [1:0]        range_best;
  logic [15:0]       error_best;
  logic [15:0]       error_now;
  logic [2:0]        bit_index;
  logic [7:0]        code;
  logic [7:0]        code_kept;
  logic [7:0]        lower;
  logic [15:0]       count_lower;
  logic              upper_nearer;
  logic [7:0]        free_code;

  logic [5:0]        magnitude;
  logic              negative;
  logic              odd;
  logic [5:0]        next_magnitude;
  logic              next_negative;
  logic              next_odd;
  logic              exhausted;
  logic signed [9:0] candidate;
  logic [6:0]        index;
  logic [64:0]       failed;
  logic [6:0]        found_index;
  logic [6:0]        scan;
  logic              found_any;
  logic signed [9:0] found;
  logic signed [9:0] near;
  logic signed [9:0] far;
  logic signed [9:0] first;
  logic signed [9:0] middle;
  logic signed [9:0] width;
  logic [7:0]        candidate_code;
  logic [7:0]        middle_code;

  logic              count_start;
  logic              count_busy;
  logic              count_done;

  elmwood_counter counter (
    .clk(clk), .rst_n(rst_n), .start(count_start),
    .cycles(long_count ? LONG_CYCLES : FREE_CYCLES), .count_clk(cal_clk),
    .busy(count_busy), .done(count_done), .value(count_value)
  );

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  // targets in MHz: 720, 640, 576 and 480
  always_comb
    case (ratio)
      2'd0:    target = 16'd720;
      2'd1:    target = 16'd640;
      2'd2:    target = 16'd576;
      default: target = 16'd480;
    endcase

  assign long_target  = target << 2;
  assign error_now    = distance(result, target);
  assign code_kept    = (result < target) ? code | (8'd1 << bit_index) : code;
  assign upper_nearer = distance(result, long_target) < distance(count_lower, long_target);
  assign candidate    = negative ? $signed({2'b00, free_code}) - $signed({4'd0, magnitude})
                                 : $signed({2'b00, free_code}) + $signed({4'd0, magnitude});
  assign index        = negative ? 7'd32 - {1'b0, magnitude} : 7'd32 + {1'b0, magnitude};
  assign middle       = (near + far) >>> 1;
  assign candidate_code = candidate[7:0];
  assign middle_code    = middle[7:0];
  assign width        = near - first + 10'sd1;
  assign count_start  = (test == START || test == START_AGAIN) && !count_busy;
  assign count_ready  = count_done;
  assign active       = (stage != IDLE);
  assign inj_str      = settings[12 * ratio + 10 +: 2];

  // next code of the lock search: outward in steps of two, then over the other parity
  always_comb begin
    next_magnitude = magnitude;
    next_negative  = negative;
    next_odd       = odd;
    exhausted      = 1'b0;
    if (magnitude == 6'd0) begin
      next_magnitude = 6'd2;
    end else if (!negative) begin
      next_negative = 1'b1;
    end else if (magnitude + 6'd2 <= (odd ? SPAN - 6'd1 : SPAN)) begin
      next_magnitude = magnitude + 6'd2;
      next_negative  = 1'b0;
    end else if (!odd) begin
      next_magnitude = 6'd1;
      next_negative  = 1'b0;
      next_odd       = 1'b1;
    end else begin
      exhausted = 1'b1;
    end
  end

  // measurement that each stage asks for
  always_comb begin
    request      = 1'b0;
    request_code = dac;
    request_long = 1'b0;
    case (stage)
      RANGE_PICK: begin
        request      = 1'b1;
        request_code = 8'd128;
      end
      SEARCH_PICK: begin
        request      = 1'b1;
        request_code = code | (8'd1 << bit_index);
      end
      LOWER_PICK: begin
        request      = 1'b1;
        request_code = lower;
        request_long = 1'b1;
      end
      UPPER_PICK: begin
        request      = 1'b1;
        request_code = lower + 8'd1;
        request_long = 1'b1;
      end
      HUNT_PICK: begin
        request      = (candidate >= 0) && (candidate <= 10'sd255);
        request_code = candidate_code;
      end
      EDGE_LOWER_PICK: begin
        request      = (near - far > 10'sd1);
        request_code = middle_code;
      end
      EDGE_UPPER_PICK: begin
        request      = (far - near > 10'sd1);
        request_code = middle_code;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage         <= IDLE;
      test          <= READY;
      ratio         <= 2'd0;
      timer         <= 6'd0;
      long_count    <= 1'b0;
      result_ready  <= 1'b0;
      result_locked <= 1'b0;
      result        <= 16'd0;
      range_best    <= 2'd0;
      error_best    <= 16'd0;
      bit_index     <= 3'd7;
      code          <= 8'd0;
      lower         <= 8'd0;
      count_lower   <= 16'd0;
      free_code     <= 8'd0;
      magnitude     <= 6'd0;
      negative      <= 1'b0;
      odd           <= 1'b0;
      failed        <= 65'd0;
      found_index   <= 7'd32;
      scan          <= 7'd32;
      found_any     <= 1'b0;
      found         <= 10'sd0;
      near        <= 10'sd0;
      far       <= 10'sd0;
      first         <= 10'sd0;
      done          <= 1'b0;
      dac           <= 8'd128;
      tile_range    <= 2'd0;
      inj_en        <= 1'b0;
      store         <= 1'b0;
      store_ratio   <= 2'd0;
      store_code    <= 8'd0;
      store_range   <= 2'd0;
      store_width   <= 8'd0;
      store_fail    <= 1'b0;
    end else begin
      done         <= 1'b0;
      store        <= 1'b0;
      result_ready <= 1'b0;

      // measure: settle, count, and count again when a lock test matches once
      case (test)
        SETTLING: begin
          timer <= timer + 6'd1;
          if (timer == SETTLE - 6'd1)
            test <= START;
        end
        START:
          if (!count_busy)
            test <= WAIT;
        START_AGAIN:
          if (!count_busy)
            test <= WAIT_AGAIN;
        WAIT, WAIT_AGAIN:
          if (count_done) begin
            result <= count_value;
            if (inj_en && test == WAIT && count_value == target) begin
              test <= START_AGAIN;
            end else begin
              test          <= READY;
              result_ready  <= 1'b1;
              result_locked <= inj_en && count_value == target;
            end
          end
        default: ;
      endcase
      if (request && stage != IDLE && !abort) begin
        dac        <= request_code;
        long_count <= request_long;
        timer      <= 6'd0;
        test       <= SETTLING;
      end

      if (abort) begin
        stage  <= IDLE;
        test   <= READY;
        inj_en <= 1'b0;
      end else
        case (stage)
          IDLE:
            if (start) begin
              ratio      <= 2'd0;
              stage      <= RANGE_PICK;
              tile_range <= 2'd0;
              inj_en     <= 1'b0;
            end

          // range whose count at code 128 is nearest the target
          RANGE_PICK:
            stage <= RANGE_WAIT;
          RANGE_WAIT:
            if (result_ready) begin
              if (tile_range == 2'd0 || error_now < error_best) begin
                range_best <= tile_range;
                error_best <= error_now;
              end
              if (tile_range == 2'd3) begin
                tile_range <= (error_now < error_best) ? 2'd3 : range_best;
                bit_index  <= 3'd7;
                code       <= 8'd0;
                stage      <= SEARCH_PICK;
              end else begin
                tile_range <= tile_range + 2'd1;
                stage      <= RANGE_PICK;
              end
            end

          // binary search from the MSB, keeping each bit whose count is below the target
          SEARCH_PICK:
            stage <= SEARCH_WAIT;
          SEARCH_WAIT:
            if (result_ready) begin
              code <= code_kept;
              if (bit_index == 3'd0) begin
                lower <= (code_kept == 8'd255) ? 8'd254 : code_kept;
                stage <= LOWER_PICK;
              end else begin
                bit_index <= bit_index - 3'd1;
                stage     <= SEARCH_PICK;
              end
            end

          // the two codes around it counted long, the nearer kept
          LOWER_PICK:
            stage <= LOWER_WAIT;
          LOWER_WAIT:
            if (result_ready) begin
              count_lower <= result;
              stage       <= UPPER_PICK;
            end
          UPPER_PICK:
            stage <= UPPER_WAIT;
          UPPER_WAIT:
            if (result_ready) begin
              free_code <= upper_nearer ? lower + 8'd1 : lower;

              // a target beyond either end of the span fails at once
              if ((lower == 8'd0 && count_lower > long_target) ||
                  (lower == 8'd254 && result < long_target)) begin
                found_any <= 1'b0;
                stage     <= STORE;
              end else begin
                magnitude <= 6'd0;
                negative  <= 1'b0;
                odd       <= 1'b0;
                failed    <= 65'd0;
                inj_en    <= 1'b1;
                stage     <= HUNT_PICK;
              end
            end

          // first code that locks; a candidate outside the span is skipped untested
          HUNT_PICK:
            if (request) begin
              stage <= HUNT_WAIT;
            end else if (exhausted) begin
              found_any <= 1'b0;
              stage     <= STORE;
            end else begin
              magnitude <= next_magnitude;
              negative  <= next_negative;
              odd       <= next_odd;
            end
          HUNT_WAIT:
            if (result_ready) begin
              if (result_locked) begin
                found_any   <= 1'b1;
                found       <= candidate;
                found_index <= index;
                scan        <= index;
                stage       <= SCAN_LOWER;
              end else begin
                failed[index] <= 1'b1;
                if (exhausted) begin
                  found_any <= 1'b0;
                  stage     <= STORE;
                end else begin
                  magnitude <= next_magnitude;
                  negative  <= next_negative;
                  odd       <= next_odd;
                  stage     <= HUNT_PICK;
                end
              end
            end

          // nearest failed code below, then the lower edge
          SCAN_LOWER:
            if (scan == 7'd0) begin
              near  <= found;
              far   <= -10'sd1;
              stage   <= EDGE_LOWER_PICK;
            end else if (failed[scan - 7'd1]) begin
              near  <= found;
              far   <= $signed({2'b00, free_code}) + $signed({3'b000, scan}) - 10'sd33;
              stage   <= EDGE_LOWER_PICK;
            end else begin
              scan <= scan - 7'd1;
            end
          EDGE_LOWER_PICK:
            if (request) begin
              stage <= EDGE_LOWER_WAIT;
            end else begin
              first <= near;
              scan  <= found_index;
              stage <= SCAN_UPPER;
            end
          EDGE_LOWER_WAIT:
            if (result_ready) begin
              if (result_locked)
                near <= middle;
              else
                far  <= middle;
              stage <= EDGE_LOWER_PICK;
            end

          // nearest failed code above, then the upper edge
          SCAN_UPPER:
            if (scan == 7'd64) begin
              near  <= found;
              far   <= 10'sd256;
              stage   <= EDGE_UPPER_PICK;
            end else if (failed[scan + 7'd1]) begin
              near  <= found;
              far   <= $signed({2'b00, free_code}) + $signed({3'b000, scan}) - 10'sd31;
              stage   <= EDGE_UPPER_PICK;
            end else begin
              scan <= scan + 7'd1;
            end
          EDGE_UPPER_PICK:
            if (request)
              stage <= EDGE_UPPER_WAIT;
            else
              stage <= STORE;
          EDGE_UPPER_WAIT:
            if (result_ready) begin
              if (result_locked)
                near <= middle;
              else
                far  <= middle;
              stage <= EDGE_UPPER_PICK;
            end

          // middle of the locking range and the codes that lock, or cal_fail
          STORE: begin
            store       <= 1'b1;
            store_ratio <= ratio;
            store_range <= tile_range;
            store_fail  <= !found_any;
            store_code  <= found_any ? 8'((first + near) >>> 1) : free_code;
            store_width <= !found_any ? 8'd0 : (width > 10'sd255) ? 8'd255 : width[7:0];
            inj_en      <= 1'b0;
            if (ratio == 2'd3) begin
              stage <= IDLE;
              done  <= 1'b1;
            end else begin
              ratio      <= ratio + 2'd1;
              tile_range <= 2'd0;
              stage      <= RANGE_PICK;
            end
          end
          default:
            stage <= IDLE;
        endcase
    end

endmodule
