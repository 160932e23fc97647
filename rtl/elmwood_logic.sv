// elmwood-gate logic

module elmwood_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        fb,
  output logic [4:0]  band,
  output logic [2:0]  cp_code,
  output logic        pfd_hold,
  output logic [2:0]  preset,
  input  logic        cal_clk,
  output logic [7:0]  dac,
  output logic [1:0]  tile_range,
  output logic [1:0]  inj_str,
  output logic        inj_en,
  output logic        out_en,
  output logic        cal_en,
  output logic        settle
);

  localparam logic [2:0] CAL = 3'd5;
  localparam logic [2:0] RUN = 3'd6;

  logic        rst_sync_n;
  logic        enable;
  logic        restart;
  logic        auto_relock;
  logic [1:0]  ratio_next;
  logic        band_override;
  logic [4:0]  band_value;
  logic        cp_override;
  logic [2:0]  cp_value;
  logic [47:0] settings;
  logic [47:0] settings_next;
  logic [3:0]  cal_fail_next;
  logic [2:0]  state;
  logic [2:0]  state_next;
  logic        lock_enable;
  logic        locked;
  logic        lost;
  logic        cal_start;
  logic        cal_abort;
  logic        cal_active;
  logic        cal_done;
  logic        calibrated;
  logic        lost_lock_set;
  logic [4:0]  found_band;
  logic [2:0]  found_cp;
  logic [7:0]  cal_dac;
  logic [1:0]  cal_range;
  logic [1:0]  cal_inj_str;
  logic        cal_inj_en;
  logic        store;
  logic [1:0]  store_ratio;
  logic [7:0]  store_code;
  logic [1:0]  store_range;
  logic [7:0]  store_width;
  logic        store_fail;
  logic        count_ready;
  logic [15:0] count_value;
  logic [11:0] active_setting;
  logic        running;
  logic        calibrating;
  logic        serving;
  logic        filtered;

  // reset released on the reference clock
  elmwood_sync reset_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_sync_n));

  elmwood_apb registers (
    .clk(clk), .rst_n(rst_sync_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .state(state), .locked(locked), .lost_lock_set(lost_lock_set), .calibrated(calibrated),
    .found_band(found_band), .found_cp(found_cp),
    .store(store), .store_ratio(store_ratio), .store_code(store_code),
    .store_range(store_range), .store_width(store_width), .store_fail(store_fail),
    .count_ready(count_ready), .count_value(count_value),
    .enable(enable), .restart(restart), .auto_relock(auto_relock),
    .ratio_next(ratio_next),
    .band_override(band_override), .band_value(band_value),
    .cp_override(cp_override), .cp_value(cp_value),
    .settings(settings), .settings_next(settings_next),
    .cal_fail_next(cal_fail_next)
  );

  elmwood_sequencer sequencer (
    .clk(clk), .rst_n(rst_sync_n), .fb(fb),
    .enable(enable), .restart(restart), .auto_relock(auto_relock),
    .band_override(band_override), .band_value(band_value),
    .cp_override(cp_override), .cp_value(cp_value),
    .locked(locked), .lost(lost), .cal_done(cal_done),
    .state(state), .state_next(state_next), .lock_enable(lock_enable),
    .cal_start(cal_start), .cal_abort(cal_abort), .calibrated(calibrated),
    .lost_lock_set(lost_lock_set), .pfd_hold(pfd_hold), .preset(preset),
    .band(band), .cp_code(cp_code), .found_band(found_band), .found_cp(found_cp)
  );

  elmwood_lock_detect lock_detect (
    .clk(clk), .rst_n(rst_sync_n), .enable(lock_enable), .fb(fb),
    .locked(locked), .lost(lost)
  );

  elmwood_calibrate calibrate (
    .clk(clk), .rst_n(rst_sync_n), .cal_clk(cal_clk),
    .start(cal_start), .abort(cal_abort), .settings(settings),
    .active(cal_active), .done(cal_done),
    .dac(cal_dac), .tile_range(cal_range), .inj_str(cal_inj_str), .inj_en(cal_inj_en),
    .store(store), .store_ratio(store_ratio), .store_code(store_code),
    .store_range(store_range), .store_width(store_width), .store_fail(store_fail),
    .count_ready(count_ready), .count_value(count_value)
  );

  // The tile follows the register values of this cycle, so a ratio write reaches it on the
  // clock edge that completes the write.
  assign active_setting = settings_next[12 * ratio_next +: 12];

  assign running     = (state_next == RUN);
  assign calibrating = cal_active && !running;
  assign serving     = running && !cal_fail_next[ratio_next];

  // Close the DAC gate's settling switch in every state but CAL and RUN, FAIL included: the
  // tile is idle there and every way out of FAIL passes through BIAS.
  assign filtered    = (state_next == CAL) || running;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      dac        <= 8'd128;
      tile_range <= 2'd0;
      inj_str    <= 2'd0;
      inj_en     <= 1'b0;
      out_en     <= 1'b0;
      cal_en     <= 1'b0;
      settle     <= 1'b1;
    end else begin
      dac        <= calibrating ? cal_dac : active_setting[7:0];
      tile_range <= calibrating ? cal_range : active_setting[9:8];
      inj_str    <= calibrating ? cal_inj_str : active_setting[11:10];
      inj_en     <= calibrating ? cal_inj_en : serving;
      out_en     <= calibrating || serving;
      cal_en     <= calibrating;
      settle     <= !filtered;
    end

endmodule
