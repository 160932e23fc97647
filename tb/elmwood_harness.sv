// Logic bench harness
`timescale 1ps/1fs

module elmwood_harness;

  localparam real REF_HALF = 10416.667;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        fb;
  logic [4:0]  band;
  logic [2:0]  cp_code;
  logic        pfd_hold;
  logic [2:0]  preset;
  logic        cal_clk = 1'b0;
  logic [7:0]  dac;
  logic [1:0]  tile_range;
  logic [1:0]  inj_str;
  logic        inj_en;
  logic        out_en;
  logic        cal_en;
  logic        settle;

  // clock sources that the plant sets
  real         fb_half = 0.0;
  real         fb_delay = 1000.0;
  real         cal_half = 0.0;
  logic [1:0]  fb_mode = 2'd0;
  logic        fb_edge = 1'b0;
  logic        fb_free = 1'b0;
  logic        fb_follow = 1'b0;
  logic        cal_kick = 1'b0;

  // buses that the plant watches
  logic [11:0] pll_bus;
  logic [13:0] tile_bus;

  elmwood_logic dut (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fb(fb), .band(band), .cp_code(cp_code), .pfd_hold(pfd_hold), .preset(preset),
    .cal_clk(cal_clk), .dac(dac), .tile_range(tile_range), .inj_str(inj_str),
    .inj_en(inj_en), .out_en(out_en), .cal_en(cal_en), .settle(settle)
  );

  // 48 MHz reference
  always #(REF_HALF) clk = ~clk;

  // feedback: free-running, edge by edge from the model, or the reference delayed in lock
  always begin : feedback_free
    if (fb_half > 0.0) begin
      #(fb_half) fb_free = ~fb_free;
    end else begin
      fb_free = 1'b0;
      #(REF_HALF);
    end
  end

  always @(clk)
    fb_follow <= #(fb_delay) clk;

  assign fb = (fb_mode == 2'd0) ? fb_free : (fb_mode == 2'd1) ? fb_edge : fb_follow;

  // prescaled tile clock; a kick restarts it so that a locked tile keeps its phase to the reference
  always begin : tile_clock
    if (cal_half > 0.0) begin
      #(cal_half) cal_clk = ~cal_clk;
    end else begin
      cal_clk = 1'b0;
      #(REF_HALF);
    end
  end

  always @(cal_kick) begin
    disable tile_clock;
    cal_clk = 1'b0;
  end

  assign pll_bus  = {pfd_hold, preset, band, cp_code};
  assign tile_bus = {cal_en, out_en, inj_en, inj_str, tile_range, dac};

endmodule
