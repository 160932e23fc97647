// Lock and loss-of-lock detector

module elmwood_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic fb,
  output logic locked,
  output logic lost
);

  localparam logic [11:0] WINDOW = 12'd256;
  localparam logic [15:0] WINDOW_COUNT = 16'd256;
  localparam logic [2:0]  GOOD_WINDOWS = 3'd4;

  logic        start;
  logic        busy;
  logic        done;
  logic [15:0] value;
  logic        armed;
  logic [2:0]  good;
  logic        close;

  elmwood_counter counter (
    .clk(clk), .rst_n(rst_n), .start(start), .cycles(WINDOW), .count_clk(fb),
    .busy(busy), .done(done), .value(value)
  );

  // within one count of the window
  assign close = (value >= WINDOW_COUNT - 16'd1) && (value <= WINDOW_COUNT + 16'd1);

  // windows back to back while enabled
  assign start = enable && !busy && !done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed  <= 1'b0;
      good   <= 3'd0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        armed  <= 1'b0;
        good   <= 3'd0;
        locked <= 1'b0;
      end else begin
        if (start)
          armed <= 1'b1;

        // judge a window that opened while enabled
        if (done && armed) begin
          if (close) begin
            if (!locked && good == GOOD_WINDOWS - 3'd1)
              locked <= 1'b1;
            if (!locked)
              good <= good + 3'd1;
          end else begin
            good <= 3'd0;
            if (locked) begin
              locked <= 1'b0;
              lost   <= 1'b1;
            end
          end
        end
      end
    end

endmodule
