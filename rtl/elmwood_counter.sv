// Window counter for a clock of another domain

module elmwood_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] cycles,
  input  logic        count_clk,
  output logic        busy,
  output logic        done,
  output logic [15:0] value
);

  localparam logic [4:0] CLOSE_LIMIT = 5'd31;

  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;

  phase_t      phase;
  logic        enable;
  logic [11:0] left;
  logic [4:0]  wait_count;
  logic        seen;
  logic        enable_back;

  // count domain
  logic        enable_s1, enable_s2, enable_s3;
  logic [15:0] tally;

  // The first counted edge is the one after the synchronised enable rises, so a window of N
  // reference cycles counts exactly the edges that fall inside it.
  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) begin
      enable_s1 <= 1'b0;
      enable_s2 <= 1'b0;
      enable_s3 <= 1'b0;
      tally     <= 16'd0;
    end else begin
      enable_s1 <= enable;
      enable_s2 <= enable_s1;
      enable_s3 <= enable_s2;
      if (enable_s2 && !enable_s3)
        tally <= 16'd1;
      else if (enable_s2)
        tally <= tally + 16'd1;
    end

  // handshake back
  elmwood_sync sync_back (.clk(clk), .rst_n(rst_n), .d(enable_s2), .q(enable_back));

  // reference domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      enable     <= 1'b0;
      left       <= 12'd0;
      wait_count <= 5'd0;
      seen       <= 1'b0;
      done       <= 1'b0;
      value      <= 16'd0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase  <= OPEN;
            enable <= 1'b1;
            left   <= cycles;
            seen   <= 1'b0;
          end
        OPEN: begin
          left <= left - 12'd1;
          if (enable_back)
            seen <= 1'b1;
          if (left == 12'd1) begin
            phase      <= CLOSE;
            enable     <= 1'b0;
            wait_count <= 5'd0;
          end
        end
        CLOSE: begin
          wait_count <= wait_count + 5'd1;

          // read the count once the other domain has stopped; a dead clock reads zero
          if (!enable_back || wait_count == CLOSE_LIMIT) begin
            phase <= IDLE;
            done  <= 1'b1;
            value <= (seen && !enable_back) ? tally : 16'd0;
          end else if (enable_back) begin
            seen <= 1'b1;
          end
        end
        default:
          phase <= IDLE;
      endcase
    end

  assign busy = (phase != IDLE);

endmodule
