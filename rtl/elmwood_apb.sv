// APB register block

module elmwood_apb (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        lost_lock_set,
  input  logic        calibrated,
  input  logic [4:0]  found_band,
  input  logic [2:0]  found_cp,
  input  logic        store,
  input  logic [1:0]  store_ratio,
  input  logic [7:0]  store_code,
  input  logic [1:0]  store_range,
  input  logic [7:0]  store_width,
  input  logic        store_fail,
  input  logic        count_ready,
  input  logic [15:0] count_value,
  output logic        enable,
  output logic        restart,
  output logic        auto_relock,
  output logic [1:0]  ratio_next,
  output logic        band_override,
  output logic [4:0]  band_value,
  output logic        cp_override,
  output logic [2:0]  cp_value,
  output logic [47:0] settings,
  output logic [47:0] settings_next,
  output logic [3:0]  cal_fail_next
);

  localparam logic [7:0]  CTRL   = 8'h00;
  localparam logic [7:0]  STATUS = 8'h04;
  localparam logic [7:0]  BAND   = 8'h08;
  localparam logic [7:0]  CP     = 8'h0C;
  localparam logic [7:0]  DAC0   = 8'h10;
  localparam logic [7:0]  DAC3   = 8'h1C;
  localparam logic [7:0]  COUNT  = 8'h20;
  localparam logic [7:0]  ID     = 8'h24;
  localparam logic [7:0]  WIDTH  = 8'h28;
  localparam logic [31:0] ID_VALUE = 32'h454C_4701;
  localparam logic [11:0] DAC_RESET = 12'h080;

  logic        access;
  logic        write;
  logic        mapped;
  logic        read_only;
  logic        refused;
  logic        write_ok;
  logic        lost_lock;
  logic [31:0] widths;
  logic [15:0] count;
  logic [1:0]  dac_index;
  logic [1:0]  ratio;
  logic [3:0]  cal_fail;
  logic [1:0]  ratio_written;
  logic        restart_written;
  logic [11:0] setting_written;

  // decode
  assign access    = psel && penable;
  assign write     = access && pwrite;
  assign dac_index = paddr[3:2];
  assign ratio_written   = pwdata[5:4];
  assign restart_written = pwdata[1];
  assign setting_written = pwdata[11:0];
  assign mapped    = (paddr[1:0] == 2'b00) && (paddr <= WIDTH);
  assign read_only = (paddr == COUNT) || (paddr == ID) || (paddr == WIDTH);

  // a ratio change to a failed ratio is refused unless the same write restarts
  assign refused = (paddr == CTRL) && (ratio_written != ratio) && cal_fail[ratio_written]
                   && !restart_written;

  assign pready   = 1'b1;
  assign pslverr  = access && (!mapped || (pwrite && (read_only || refused)));
  assign write_ok = write && mapped && !read_only;

  // next values that the tile outputs follow in the same cycle as the write
  always_comb begin
    ratio_next = ratio;
    if (write_ok && paddr == CTRL && !refused)
      ratio_next = ratio_written;

    settings_next = settings;
    if (write_ok && paddr >= DAC0 && paddr <= DAC3)
      settings_next[12 * dac_index +: 12] = setting_written;
    if (store) begin
      settings_next[12 * store_ratio +: 8]     = store_code;
      settings_next[12 * store_ratio + 8 +: 2] = store_range;
    end

    cal_fail_next = cal_fail;
    if (write_ok && paddr == CTRL && restart_written)
      cal_fail_next = 4'b0000;
    if (store)
      cal_fail_next[store_ratio] = store_fail;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      restart       <= 1'b0;
      auto_relock   <= 1'b0;
      ratio         <= 2'b11;
      band_override <= 1'b0;
      band_value    <= 5'd16;
      cp_override   <= 1'b0;
      cp_value      <= 3'd3;
      settings      <= {4{DAC_RESET}};
      cal_fail      <= 4'b0000;
      lost_lock     <= 1'b0;
      widths        <= 32'd0;
      count         <= 16'd0;
    end else begin
      restart  <= 1'b0;
      ratio    <= ratio_next;
      settings <= settings_next;
      cal_fail <= cal_fail_next;

      // register writes
      if (write_ok)
        case (paddr)
          CTRL: begin
            enable      <= pwdata[0];
            restart     <= pwdata[1];
            auto_relock <= pwdata[2];
          end
          STATUS:
            if (pwdata[5])
              lost_lock <= 1'b0;
          BAND: begin
            band_override <= pwdata[8];
            band_value    <= pwdata[16:12];
          end
          CP: begin
            cp_override <= pwdata[8];
            cp_value    <= pwdata[14:12];
          end
          default: ;
        endcase

      // status from the sequencer and calibration
      if (lost_lock_set)
        lost_lock <= 1'b1;
      if (store)
        widths[8 * store_ratio +: 8] <= store_width;
      if (count_ready)
        count <= count_value;
    end

  // read back
  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite)
      case (paddr)
        CTRL:    prdata = {26'd0, ratio, 1'b0, auto_relock, 1'b0, enable};
        STATUS:  prdata = {18'd0, ratio, cal_fail, 1'b0, calibrated, lost_lock, locked, 1'b0, state};
        BAND:    prdata = {15'd0, band_value, 3'd0, band_override, 3'd0, found_band};
        CP:      prdata = {17'd0, cp_value, 3'd0, cp_override, 5'd0, found_cp};
        8'h10, 8'h14, 8'h18, 8'h1C:
                 prdata = {20'd0, settings[12 * dac_index +: 12]};
        COUNT:   prdata = {16'd0, count};
        ID:      prdata = ID_VALUE;
        WIDTH:   prdata = widths;
        default: prdata = 32'd0;
      endcase
  end

endmodule
