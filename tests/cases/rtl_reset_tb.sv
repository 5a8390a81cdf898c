// ------------------------------------------------------------------------------
// rtl_reset_tb.sv  reset and manual sequence testbench for oroquad_cosim
// ------------------------------------------------------------------------------
`timescale 1ns/1fs

module rtl_reset_tb;

  localparam real CLK_PERIOD = 8.0;
  localparam int  FAST_TIME  = 38;

  // ---- stimulus ----
  logic        clk_l   = 1'b0;
  logic        rst_n   = 1'b1;
  logic        fb8     = 1'b0;
  logic        we      = 1'b0;
  logic [3:0]  addr    = 4'd0;
  logic [15:0] wdata   = 16'd0;
  real         fb8_half = 4.0002;

  wire  [23:0] din = {wdata, addr, we, fb8, rst_n, clk_l};
  wire  [43:32] dout_hi;
  wire  [31:0]  dout_lo;
  wire  [43:0]  dout = {dout_hi, dout_lo};

  oroquad_cosim dut (.din(din), .dout_hi(dout_hi), .dout_lo(dout_lo));

  always #(CLK_PERIOD / 2) clk_l = !clk_l;

  initial begin
    #3.3;
    forever #(fb8_half) fb8 = !fb8;
  end

  // ---- output fields ----
  wire [3:0]  band      = dout[3:0];
  wire [4:0]  cp_code   = dout[8:4];
  wire        fast      = dout[9];
  wire        mux_en_r  = dout[10];
  wire        mux_en_f  = dout[11];
  wire        div4_rstb = dout[12];
  wire        pfd_clr   = dout[13];
  wire        pre       = dout[14];
  wire        pvc       = dout[15];
  wire        hold_en   = dout[16];
  wire [1:0]  psel      = dout[18:17];
  wire        bias_en   = dout[19];
  wire        div_rstb  = dout[20];
  wire        lock      = dout[21];
  wire        lol       = dout[22];
  wire        cal_fail  = dout[23];
  wire [3:0]  state     = dout[27:24];
  wire [15:0] rdata     = dout[43:28];

  // ---- oscillator plant for the automatic sequence ----
  // Band code 0 is the highest band. With UP or DN held the control voltage
  // sits cp_code x 70 mV (10 uA into 7 kohm) from mid. From CLOSE on the loop
  // is taken as locked. The plant reads the outputs at the falling clk_l edge
  // to stay clear of the update race at the rising edge.
  localparam real TARGET_GHZ = 8.0;
  localparam real STEP_GHZ   = 0.095;
  localparam real VOLT_CODE  = 0.07;

  bit  plant_on = 1'b0;
  real top_ghz  = 8.75;
  real kvco_ghz = 0.165;
  real offset_v;

  always @(negedge clk_l) begin
    if (plant_on) begin
      offset_v = 0.0;
      if (!pfd_clr && mux_en_r && !mux_en_f)
        offset_v = cp_code * VOLT_CODE;
      else if (!pfd_clr && mux_en_f && !mux_en_r)
        offset_v = -(cp_code * VOLT_CODE);
      if (state >= 4'd8)
        fb8_half = 4.0002;
      else
        fb8_half = 32.0 / (top_ghz - band * STEP_GHZ + kvco_ghz * offset_v);
    end
  end

  // ---- check bookkeeping ----
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("check %s: pass %s", name, detail);
    end else begin
      failed++;
      $display("check %s: FAIL %s", name, detail);
    end
  endtask

  // ---- unknown output watch ----
  // Every bit is checked on every clk_l edge and on every change of dout once
  // reset has been asserted.
  logic [43:0] unknown_bits = '0;
  bit          watching     = 1'b0;

  always @(posedge clk_l or negedge clk_l or dout) begin
    if (watching)
      for (int i = 0; i < 44; i++)
        if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
          unknown_bits[i] = 1'b1;
  end

  // ---- edge times ----
  realtime t_fast_rise, t_fast_fall, t_div4_rise, t_mux_r_rise, t_mux_f_rise, t_clr_fall;
  int      fast_rises = 0;

  always @(posedge fast)      begin t_fast_rise  = $realtime; fast_rises++; end
  always @(negedge fast)      t_fast_fall  = $realtime;
  always @(posedge div4_rstb) t_div4_rise  = $realtime;
  always @(posedge mux_en_r)  t_mux_r_rise = $realtime;
  always @(posedge mux_en_f)  t_mux_f_rise = $realtime;
  always @(negedge pfd_clr)   t_clr_fall   = $realtime;

  // ---- register port ----
  task automatic write_reg(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk_l);
    we    = 1'b1;
    addr  = a;
    wdata = d;
    @(negedge clk_l);
    we    = 1'b0;
    addr  = 4'd0;
    wdata = 16'd0;
  endtask

  task automatic read_reg(input logic [3:0] a, output logic [15:0] d);
    @(negedge clk_l);
    addr = a;
    #1;
    d = rdata;
    addr = 4'd0;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int cycles);
    fork
      wait (state == wanted);
      repeat (cycles) @(posedge clk_l);
    join_any
    disable fork;
    #1;
  endtask

  function automatic int expected_code(input real kvco);
    real shift_counts;
    shift_counts = 2.0 * 4 * VOLT_CODE * kvco * 1.0e9 / 64.0 * 8192 * CLK_PERIOD * 1.0e-9;
    return $rtoi(4.0 * 248 / shift_counts + 0.5);
  endfunction

  function automatic bit near(input realtime a, input realtime b);
    return (a - b) < 0.001 && (b - a) < 0.001;
  endfunction

  logic [15:0] value;
  realtime     t_start;
  bit          ok;

  initial begin
    // ---- reset ----
    rst_n = 1'b0;
    @(posedge clk_l);
    watching = 1'b1;
    repeat (4) @(posedge clk_l);
    #1.7 rst_n = 1'b1;
    repeat (4) @(posedge clk_l);
    #1;

    check("reset_outputs",
          state == 4'd0 && !bias_en && pfd_clr && !div4_rstb && !div_rstb && !mux_en_r &&
          !mux_en_f && !fast && !pre && !pvc && !hold_en && !lock && !lol && !cal_fail,
          $sformatf("state=%0d dout=%h", state, dout));

    // ---- registers ----
    read_reg(4'd0, value); check("ctrl_reset",      value == 16'h0000, $sformatf("%h", value));
    read_reg(4'd1, value); check("band_reset",      value == 16'd8,    $sformatf("%0d", value));
    read_reg(4'd2, value); check("cpcode_reset",    value == 16'd11,   $sformatf("%0d", value));
    read_reg(4'd3, value); check("fast_time_reset", value == 16'd125,  $sformatf("%0d", value));
    read_reg(4'd7, value); check("unmapped_read",   value == 16'd0,    $sformatf("%h", value));

    write_reg(4'd1, 16'hfff5);
    write_reg(4'd2, 16'hffed);
    write_reg(4'd3, 16'(FAST_TIME));
    read_reg(4'd1, value); check("band_write",      value == 16'd5,  $sformatf("%0d", value));
    read_reg(4'd2, value); check("cpcode_write",    value == 16'd13, $sformatf("%0d", value));
    read_reg(4'd3, value); check("fast_time_write", value == 16'(FAST_TIME), $sformatf("%0d", value));
    check("idle_before_start", state == 4'd0 && !bias_en, $sformatf("state=%0d", state));

    // ---- manual codes ahead of start ----
    write_reg(4'd0, 16'h0002);
    repeat (2) @(posedge clk_l);
    #1;
    check("manual_codes_idle", state == 4'd0 && band == 4'd5 && cp_code == 5'd13,
          $sformatf("state=%0d band=%0d cp_code=%0d", state, band, cp_code));

    // ---- manual sequence ----
    write_reg(4'd0, 16'h0003);
    @(posedge clk_l);
    #1;
    check("bias_en_at_start", bias_en === 1'b1 && state == 4'd8, $sformatf("state=%0d", state));
    wait (state == 4'd12);
    repeat (2) @(posedge clk_l);
    #1;

    check("close_codes", band == 4'd5 && cp_code == 5'd13, $sformatf("band=%0d cp_code=%0d", band, cp_code));
    check("close_filter_open", !pre && !pvc && !hold_en && div_rstb);
    check("div4_after_fast", near(t_div4_rise - t_fast_rise, CLK_PERIOD),
          $sformatf("%.3f ns", t_div4_rise - t_fast_rise));
    check("mux_after_div4", near(t_mux_r_rise - t_div4_rise, 2 * CLK_PERIOD),
          $sformatf("%.3f ns", t_mux_r_rise - t_div4_rise));
    check("mux_pair", near(t_mux_r_rise, t_mux_f_rise));
    check("pfd_clr_with_mux", near(t_clr_fall, t_mux_r_rise));
    check("fast_time_exact", near(t_fast_fall - t_mux_r_rise, FAST_TIME * CLK_PERIOD),
          $sformatf("%.3f ns for %0d cycles", t_fast_fall - t_mux_r_rise, FAST_TIME));

    // ---- lock detector ----
    t_start = $realtime;
    fork
      wait (lock === 1'b1);
      #(3 * 8192 * CLK_PERIOD);
    join_any
    disable fork;
    check("lock", lock === 1'b1, $sformatf("after %.1f us in TRACK", ($realtime - t_start) / 1000.0));
    read_reg(4'd4, value);
    check("status_locked", value == {5'd13, 4'd5, 4'd12, 1'b0, 1'b0, 1'b1}, $sformatf("%h", value));

    fb8_half = 4.0002 * 1.01;
    fork
      wait (lol === 1'b1);
      #(4 * 512 * CLK_PERIOD);
    join_any
    disable fork;
    #1;
    check("lol_on_offset", lol === 1'b1 && lock === 1'b0 && state == 4'd12);
    read_reg(4'd4, value);
    check("status_lol", value[1:0] == 2'b10, $sformatf("%h", value));
    write_reg(4'd4, 16'h0002);
    #1;
    check("lol_clear", lol === 1'b0);

    fb8_half = 4.0002;
    fork
      wait (lock === 1'b1);
      #(3 * 8192 * CLK_PERIOD);
    join_any
    disable fork;
    check("relock_in_track", lock === 1'b1 && lol === 1'b0);

    // ---- auto relock, manual mode ----
    write_reg(4'd0, 16'h000b);
    fast_rises = 0;
    fb8_half = 4.0002 * 0.99;
    fork
      wait (fast_rises > 0);
      #(4 * 512 * CLK_PERIOD);
    join_any
    disable fork;
    check("auto_relock_recloses", fast_rises == 1 && lol === 1'b1, $sformatf("state=%0d", state));
    fb8_half = 4.0002;
    write_reg(4'd4, 16'h0002);

    // ---- stop and fallback ----
    write_reg(4'd0, 16'h0002);
    @(posedge clk_l);
    #1;
    check("stop_to_idle", state == 4'd0 && pfd_clr && !mux_en_r && !mux_en_f && !div4_rstb && !fast && bias_en);

    fast_rises = 0;
    write_reg(4'd0, 16'h0007);
    repeat (FAST_TIME + 20) @(posedge clk_l);
    #1;
    check("fallback_no_fast", fast_rises == 0 && !fast);
    check("fallback_closes", mux_en_r && mux_en_f && !pfd_clr && div4_rstb && state == 4'd12,
          $sformatf("state=%0d", state));

    // ---- asynchronous reset in mid-run ----
    @(posedge clk_l);
    #2.1 rst_n = 1'b0;
    #0.1;
    check("async_reset", state == 4'd0 && !bias_en && pfd_clr && !mux_en_r && !div4_rstb && !fast,
          $sformatf("dout=%h", dout));
    repeat (3) @(posedge clk_l);
    #1.3 rst_n = 1'b1;
    repeat (3) @(posedge clk_l);
    read_reg(4'd3, value);
    check("registers_reset", value == 16'd125, $sformatf("%0d", value));

    // ---- automatic mode holds ----
    write_reg(4'd0, 16'h0001);
    @(posedge clk_l);
    #1;
    check("auto_bias", bias_en === 1'b1 && state == 4'd1);
    repeat (249) @(posedge clk_l);
    #1;
    ok = state == 4'd1;
    @(posedge clk_l);
    #1;
    check("auto_bias_time", ok && state == 4'd2, $sformatf("state=%0d", state));
    repeat (16) @(posedge clk_l);
    #1;
    check("auto_search_entry", state == 4'd3 && pre && hold_en && !pvc && pfd_clr && !div4_rstb &&
          div_rstb && !mux_en_r && !mux_en_f && !fast && psel == 2'b01,
          $sformatf("state=%0d", state));

    // ---- automatic calibration ----
    // The target lies 0.4 of a step above band 8 and 0.6 below band 7, so the
    // search ends on band 7 and the neighbour choice must move to band 8.
    write_reg(4'd0, 16'h0000);
    top_ghz  = TARGET_GHZ + 7.6 * STEP_GHZ;
    kvco_ghz = 0.165;
    plant_on = 1'b1;
    read_reg(4'd5, value);
    check("target_reset", value == 16'd248, $sformatf("%0d", value));
    write_reg(4'd0, 16'h0001);
    wait_state(4'd5, 40000);
    check("auto_gain_up", state == 4'd5 && pvc && hold_en && !pre && !pfd_clr && mux_en_r &&
          !mux_en_f && div4_rstb && cp_code == 5'd4, $sformatf("state=%0d", state));
    wait_state(4'd8, 40000);
    check("auto_band_neighbour", state == 4'd8 && band == 4'd8, $sformatf("state=%0d band=%0d", state, band));
    check("auto_trim", cp_code >= expected_code(0.165) - 1 && cp_code <= expected_code(0.165) + 1 && !cal_fail,
          $sformatf("cp_code=%0d expected %0d", cp_code, expected_code(0.165)));
    t_start = $realtime;
    fork
      wait (lock === 1'b1);
      #(3 * 8192 * CLK_PERIOD);
    join_any
    disable fork;
    check("auto_lock", lock === 1'b1 && state == 4'd12, $sformatf("state=%0d", state));

    // Every band is below the target, so the search ends at band 0 on the
    // wrong side and lock is never claimed.
    write_reg(4'd0, 16'h0000);
    top_ghz = TARGET_GHZ - 0.05;
    write_reg(4'd0, 16'h0001);
    wait_state(4'd8, 40000);
    check("search_fail", state == 4'd8 && band == 4'd0 && cal_fail, $sformatf("state=%0d band=%0d", state, band));
    repeat (3 * 8192) @(posedge clk_l);
    #1;
    read_reg(4'd4, value);
    check("search_fail_no_lock", state == 4'd12 && !lock && value[2:0] == 3'b100, $sformatf("%h", value));

    // A low oscillator gain asks for more than code 31.
    write_reg(4'd0, 16'h0000);
    top_ghz  = TARGET_GHZ + 7.1 * STEP_GHZ;
    kvco_ghz = 0.04;
    write_reg(4'd0, 16'h0001);
    wait_state(4'd8, 40000);
    check("trim_limit", state == 4'd8 && band == 4'd7 && cp_code == 5'd31 && cal_fail,
          $sformatf("state=%0d band=%0d cp_code=%0d", state, band, cp_code));
    plant_on = 1'b0;

    // ---- summary ----
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    if (unknown_bits != '0)
      $display("unknown bits: %b", unknown_bits);
    check("no_unknown_outputs", unknown_bits == '0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
