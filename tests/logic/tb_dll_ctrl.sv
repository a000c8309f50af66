`timescale 1ps/1ps

// Controller testbench

module tb_dll_ctrl;

  localparam int PERIOD = 1250;

  localparam logic [2:0] ADDR_CTRL      = 3'd0;
  localparam logic [2:0] ADDR_LOCKWIN   = 3'd1;
  localparam logic [2:0] ADDR_PRESET_LO = 3'd2;
  localparam logic [2:0] ADDR_PRESET_HI = 3'd3;
  localparam logic [2:0] ADDR_STATUS    = 3'd4;
  localparam logic [2:0] ADDR_CODE_LO   = 3'd5;
  localparam logic [2:0] ADDR_CODE_HI   = 3'd6;

  localparam logic [2:0] S_SEARCH = 3'd0;
  localparam logic [2:0] S_FINE   = 3'd1;
  localparam logic [2:0] S_LOCK   = 3'd2;
  localparam logic [2:0] S_WARM   = 3'd3;

  // Product controller
  logic        upd_clk = 1'b0;
  logic        rst_n;
  logic        late;
  logic        stby = 1'b0;
  logic [2:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_we = 1'b0;
  logic        reg_re = 1'b0;
  wire  [7:0]  reg_rdata;
  wire  [5:0]  bin;
  wire  [14:0] therm;
  wire         en_dac, en_line, en_conv, en_out, asleep, lock;
  wire  [9:0]  code;

  dll_ctrl dut (
    .upd_clk(upd_clk), .rst_n(rst_n), .late(late), .stby(stby),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_re(reg_re),
    .reg_rdata(reg_rdata), .bin(bin), .therm(therm),
    .en_dac(en_dac), .en_line(en_line), .en_conv(en_conv), .en_out(en_out),
    .asleep(asleep), .lock(lock), .code(code)
  );

  // Fast variant that warm-starts by itself
  localparam int FAST_LOCK_CODE = 700;
  logic        fast_late = 1'b0;
  wire  [7:0]  fast_rdata;
  wire  [5:0]  fast_bin;
  wire  [14:0] fast_therm;
  wire         fast_en_dac, fast_en_line, fast_en_conv, fast_en_out, fast_asleep, fast_lock;
  wire  [9:0]  fast_code;

  dll_ctrl #(.WARM_STEP(4), .PRESET_RESET(600), .START_WARM(1)) fast (
    .upd_clk(upd_clk), .rst_n(rst_n), .late(fast_late), .stby(1'b0),
    .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_re(1'b0),
    .reg_rdata(fast_rdata), .bin(fast_bin), .therm(fast_therm),
    .en_dac(fast_en_dac), .en_line(fast_en_line), .en_conv(fast_en_conv), .en_out(fast_en_out),
    .asleep(fast_asleep), .lock(fast_lock), .code(fast_code)
  );

  always #(PERIOD / 2) upd_clk = !upd_clk;

  // Behavioural loop
  // The decision captured on an update edge reflects the code set latency
  // edges earlier, and it is late while that code is below the lock code.
  bit         model_on = 1'b0;
  int         latency = 2;
  int         lock_code = 512;
  logic [9:0] history [0:3];
  logic [9:0] fast_history [0:3];

  always @(negedge upd_clk) begin
    for (int i = 3; i > 0; i--) begin
      history[i] = history[i - 1];
      fast_history[i] = fast_history[i - 1];
    end
    history[0] = code;
    fast_history[0] = fast_code;
    if (model_on)
      late <= history[latency - 1] < lock_code;
    fast_late <= fast_history[2] < FAST_LOCK_CODE;
  end

  // Count updates
  int updates = 0;
  always @(posedge upd_clk) updates++;

  // Watch for unknown outputs
  bit watch_x = 1'b0;
  int x_count = 0;
  always @(upd_clk) begin
    if (watch_x && ^{reg_rdata, bin, therm, en_dac, en_line, en_conv, en_out, asleep, lock, code,
                     fast_rdata, fast_bin, fast_therm, fast_en_dac, fast_en_line, fast_en_conv,
                     fast_en_out, fast_asleep, fast_lock, fast_code} === 1'bx) begin
      if (x_count == 0)
        $display("  unknown output at %0t ps", $time);
      x_count++;
    end
  end

  // Watch step sizes and lock drops
  logic [2:0] prev_state;
  logic [9:0] prev_code;
  int         step_errors = 0;
  int         lock_drops = 0;
  bit         prev_lock = 1'b0;
  bit         preset_edge = 1'b0;

  always @(posedge upd_clk) preset_edge = dut.preset_go;

  always @(negedge upd_clk) begin
    if (rst_n === 1'b1) begin
      if (prev_state == dut.state && (dut.state == S_FINE || dut.state == S_LOCK) &&
          (code > prev_code + 1 || prev_code > code + 1) ||
          prev_state == dut.state && dut.state == S_WARM && !preset_edge &&
          (code > prev_code + dut.warm_step || prev_code > code + dut.warm_step)) begin
        $display("  code jumps from %0d to %0d in state %0d at %0t ps", prev_code, code, dut.state, $time);
        step_errors++;
      end
      if (prev_lock && !lock)
        lock_drops++;
    end
    prev_state = dut.state;
    prev_code = code;
    prev_lock = lock;
  end

  // Compare the DAC bits with the code
  int decode_errors = 0;
  always @(negedge upd_clk) begin
    if (rst_n === 1'b1 && (therm !== 15'((16'd1 << code[9:6]) - 16'd1) || bin !== code[5:0])) begin
      if (decode_errors == 0)
        $display("  code %0d gives therm %015b and bin %06b", code, therm, bin);
      decode_errors++;
    end
  end

  // Record the fast variant's lock
  int fast_lock_updates = -1;
  always @(negedge upd_clk)
    if (rst_n === 1'b1 && fast_lock && fast_lock_updates < 0)
      fast_lock_updates = updates;

  // Check helpers
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("  pass  %s", what);
    end else begin
      failed++;
      $display("  FAIL  %s", what);
    end
  endtask

  task automatic wait_updates(input int count);
    repeat (count) @(negedge upd_clk);
  endtask

  task automatic drive(input bit value, input int count);
    repeat (count) begin
      late = value;
      @(negedge upd_clk);
    end
  endtask

  task automatic reg_write(input logic [2:0] addr, input logic [7:0] data);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge upd_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] addr, output logic [7:0] data);
    reg_addr = addr;
    reg_re = 1'b1;
    @(negedge upd_clk);
    reg_re = 1'b0;
    data = reg_rdata;
  endtask

  task automatic wait_lock(input int limit, output int count);
    count = 0;
    while (!lock && count < limit) begin
      @(negedge upd_clk);
      count++;
    end
  endtask

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Hold dither spans the lock code and the code below it
  function automatic bit just_below(input int value, input int target);
    return value == target || value == target - 1;
  endfunction

  // Warm start from PRESET in the behavioural loop
  task automatic warm_case(input int preset, input int target, input int delay, input int div);
    int count, limit, code_at_lock;
    logic [7:0] status;
    model_on = 1'b1;
    lock_code = target;
    latency = delay;
    reg_write(ADDR_CTRL, 8'h08 | div[1:0]);
    reg_write(ADDR_PRESET_LO, preset[7:0]);
    reg_write(ADDR_PRESET_HI, {6'd0, preset[9:8]});
    reg_write(ADDR_CTRL, 8'h18 | div[1:0]);
    check(code == preset[9:0], $sformatf("preset_go loads %0d", preset));
    // Eight-code steps to the first reversal, then one-code steps to two reversals
    limit = (distance(preset, target) / 8 + 24) * (1 << div);
    wait_lock(limit, count);
    code_at_lock = code;
    $display("  warm start %0d to %0d, L = %0d, upd_div = %0d: lock after %0d updates at code %0d",
             preset, target, delay, div, count + 1, code_at_lock);
    check(lock, $sformatf("lock within %0d updates", limit));
    check(distance(code_at_lock, target) <= 2, "midpoint within two codes of the lock code");
    wait_updates(80 * (1 << div));
    check(lock && just_below(code, target), $sformatf("tracking holds code %0d", code));
    reg_read(ADDR_STATUS, status);
    check(status[1] == 1'b0, "no loss of lock");
  endtask

  // Drift the lock code in the behavioural loop
  task automatic drift(input int codes, input int direction, input int interval);
    int drops;
    logic [7:0] status;
    drops = lock_drops;
    reg_read(ADDR_STATUS, status);
    for (int i = 0; i < codes; i++) begin
      lock_code += direction;
      wait_updates(interval);
    end
    $display("  drifted %0d codes over %0d updates, code %0d, lock code %0d",
             codes, codes * interval, code, lock_code);
    reg_read(ADDR_STATUS, status);
    check(status[1] == 1'b0, "drift leaves lol clear");
    check(lock && lock_drops == drops, "lock held through the drift");
    check(just_below(code, lock_code), "code follows the drift");
  endtask

  // Poll STATUS until lol is set
  task automatic wait_lol(input int limit, output int count, output bit seen);
    logic [7:0] status;
    count = 0;
    seen = 1'b0;
    while (!seen && count < limit) begin
      reg_read(ADDR_STATUS, status);
      seen = status[1];
      count += 1;
    end
  endtask

  initial begin
    logic [7:0] data, high;
    int count, start, hold_code, at_floor;
    bit seen;

    // Reset with unknown decision and bus inputs
    $display("== reset");
    rst_n = 1'b0;
    late = 1'bx;
    reg_addr = 3'bx;
    reg_wdata = 8'bx;
    repeat (2) @(posedge upd_clk);
    #1 watch_x = 1'b1;
    @(negedge upd_clk);
    check(x_count == 0, "no unknown output after two reset clocks");
    check(code == 10'd1023 && bin == 6'h3f && therm == 15'h7fff, "reset code 1023 with every DAC bit set");
    check(en_dac && en_line && en_conv && en_out, "enables high in reset");
    check(!asleep && !lock && reg_rdata == 8'd0, "asleep, lock and read data low in reset");
    check(fast_code == 10'd600 && !fast_lock, "warm variant resets to its preset");
    wait_updates(3);
    check(x_count == 0, "no unknown output during reset");

    // Release into one-code stepping
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    model_on = 1'b1;
    latency = 2;
    lock_code = 1000;
    rst_n = 1'b1;
    start = updates;

    $display("== register reset values");
    reg_read(ADDR_CTRL, data);
    check(data == 8'h08, $sformatf("CTRL reads %02h", data));
    reg_read(ADDR_LOCKWIN, data);
    check(data == 8'h85, $sformatf("LOCKWIN reads %02h", data));
    reg_read(ADDR_PRESET_LO, data);
    reg_read(ADDR_PRESET_HI, high);
    check({high[1:0], data} == 10'd1023, $sformatf("PRESET reads %0d", {high[1:0], data}));
    reg_read(ADDR_STATUS, data);
    check(data[3:0] == 4'd0 && (data[6:4] == S_SEARCH || data[6:4] == S_FINE), $sformatf("STATUS reads %02h", data));

    $display("== one-code stepping locks after two reversals");
    wait_lock(300, count);
    $display("  lock after %0d updates from reset at code %0d", updates - start, code);
    check(lock, "lock from one-code stepping");
    check(distance(code, 1000) <= 3, "lock near code 1000");
    wait_updates(60);
    check(lock && just_below(code, 1000), $sformatf("tracking holds code %0d", code));
    check(fast_lock_updates > 0, $sformatf("warm variant locks by itself after %0d updates at code %0d",
                                           fast_lock_updates, fast_code));
    check(fast_lock && just_below(fast_code, FAST_LOCK_CODE), "warm variant holds its lock code");

    $display("== hold window");
    model_on = 1'b0;
    hold_code = code;
    for (int i = 0; i < 50; i++) begin
      drive(1'b1, 1);
      drive(1'b0, 1);
    end
    check(lock && code == hold_code, "alternating decisions hold the code");
    for (int i = 0; i < 10; i++) begin
      drive(1'b1, 4);
      drive(1'b0, 1);
    end
    check(code == hold_code, "runs of four late decisions hold the code");
    drive(1'b1, 5);
    wait_updates(1);
    check(code == hold_code + 1, "five late decisions step one code up");
    drive(1'b0, 1);
    drive(1'b1, 4);
    drive(1'b0, 1);
    check(code == hold_code + 1, "run restarts after a step");
    drive(1'b0, 5);
    wait_updates(1);
    check(code == hold_code, "five early decisions step one code down");
    reg_write(ADDR_LOCKWIN, 8'h83);
    drive(1'b1, 3);
    wait_updates(1);
    check(code == hold_code + 1, "win of three steps after three decisions");
    reg_write(ADDR_LOCKWIN, 8'h85);
    drive(1'b0, 1);
    drive(1'b1, 1);
    drive(1'b0, 5);
    wait_updates(1);
    check(code == hold_code, "win back at five");

    $display("== decision rate");
    drive(1'b1, 1);
    drive(1'b0, 1);
    hold_code = code;
    reg_write(ADDR_CTRL, 8'h0a);
    drive(1'b1, 16);
    check(code == hold_code, "no step within 16 updates at upd_div 2");
    drive(1'b1, 4);
    check(code == hold_code + 1, "step after five acted decisions at upd_div 2");
    reg_write(ADDR_CTRL, 8'h08);
    drive(1'b0, 6);

    $display("== code and status read");
    for (int i = 0; i < 3; i++) begin
      drive(1'b1, 1);
      drive(1'b0, 1);
    end
    late = 1'b1;
    reg_read(ADDR_CODE_LO, data);
    late = 1'b0;
    reg_read(ADDR_CODE_HI, high);
    check({high[1:0], data} == code, $sformatf("CODE reads %0d", {high[1:0], data}));
    reg_read(ADDR_STATUS, data);
    check(data == {1'b0, S_LOCK, 4'b0001}, $sformatf("STATUS reads %02h in lock", data));

    $display("== warm start from PRESET");
    warm_case(600, 700, 2, 0);
    warm_case(600, 700, 3, 0);
    warm_case(800, 700, 2, 0);
    warm_case(800, 700, 3, 0);
    warm_case(692, 700, 2, 0);
    warm_case(708, 700, 3, 0);
    warm_case(620, 700, 3, 1);
    warm_case(760, 700, 2, 1);
    reg_write(ADDR_CTRL, 8'h08);

    $display("== slow drift in lock");
    latency = 3;
    drift(30, 1, 60);
    latency = 2;
    drift(30, -1, 60);

    $display("== excursion sets lol");
    lock_code = 760;
    wait_lol(100, count, seen);
    check(seen, $sformatf("lol after a 60-code jump of the lock code, %0d status reads", count));
    reg_read(ADDR_STATUS, data);
    check(data[1] == 1'b0, "lol clears on read");
    wait_lock(400, count);
    check(lock && distance(code, 760) <= 3, $sformatf("one-code stepping relocks at code %0d", code));

    $display("== top rail push sets lol");
    warm_case(1000, 1019, 3, 0);
    lock_code = 1040;
    wait_lol(100, count, seen);
    check(seen, $sformatf("lol with the lock code past 1023, %0d status reads", count));
    hold_code = 1023;
    repeat (50) begin
      @(negedge upd_clk);
      if (code != 10'd1023)
        hold_code = code;
    end
    check(hold_code == 1023 && !lock, "code saturates at 1023 without lock");
    reg_read(ADDR_STATUS, data);
    check(data[1] == 1'b0, "no lock, so no new lol");

    $display("== bottom rail push sets lol");
    warm_case(30, 4, 2, 0);
    lock_code = 0;
    wait_lol(100, count, seen);
    check(seen, $sformatf("lol with the lock code below 0, %0d status reads", count));
    count = 0;
    while (code != 10'd0 && count < 1200) begin
      @(negedge upd_clk);
      count++;
    end
    at_floor = 0;
    while (code == 10'd0 && at_floor < 100) begin
      @(negedge upd_clk);
      at_floor++;
    end
    $display("  one-code stepping reached code 0 after %0d updates and held it %0d updates", count, at_floor);
    check(at_floor >= 4 && at_floor < 100, "code saturates at 0, then the search reruns");
    check(code == 10'd1023 && dut.state == S_SEARCH, "search reloads code 1023");

    $display("== saturation in warm start");
    model_on = 1'b0;
    reg_write(ADDR_PRESET_LO, 8'd253);
    reg_write(ADDR_PRESET_HI, 8'd3);
    late = 1'b1;
    reg_write(ADDR_CTRL, 8'h18);
    drive(1'b1, 4);
    check(code == 10'd1023, $sformatf("steps from 1021 stop at %0d", code));
    reg_write(ADDR_PRESET_LO, 8'd1);
    reg_write(ADDR_PRESET_HI, 8'd0);
    late = 1'b0;
    reg_write(ADDR_CTRL, 8'h18);
    drive(1'b0, 4);
    check(code == 10'd0, $sformatf("steps from 1 stop at %0d", code));

    $display("== restart in lock");
    warm_case(480, 500, 3, 0);
    reg_write(ADDR_CTRL, 8'h28);
    check(code == 10'd1023 && !lock && dut.state == S_SEARCH, "restart reloads 1023 and runs the search");
    reg_read(ADDR_CTRL, data);
    check(data == 8'h08, "restart and preset_go read back as 0");

    $display("== standby entry and exit");
    warm_case(480, 500, 3, 0);
    hold_code = code;
    stby = 1'b1;
    wait_updates(3);
    check(!en_out && en_dac, "output gate closes first");
    wait_updates(4);
    check(!en_dac && !en_line && !en_conv, "DAC, line and converters off");
    wait_updates(1);
    check(asleep, "asleep set last");
    lock_code = 508;
    wait_updates(40);
    check(code == hold_code, "code held in standby");
    stby = 1'b0;
    #1;
    check(en_dac && en_line && en_conv, "enables rise as stby falls");
    start = updates;
    wait_lock(64, count);
    $display("  relock after an 8-code drift: %0d updates", updates - start);
    check(lock && !asleep && en_out, "relock from the held code");
    check(distance(code, 508) <= 2, $sformatf("relock code %0d", code));
    reg_read(ADDR_STATUS, data);
    check(data[1] == 1'b0, "no lol through standby");

    $display("== monitors");
    check(x_count == 0, $sformatf("no unknown output after reset (%0d seen)", x_count));
    check(decode_errors == 0, $sformatf("therm holds code[9:6] ones and bin holds code[5:0] (%0d errors)", decode_errors));
    check(step_errors == 0, $sformatf("steps stay within one code in stepping and lock (%0d errors)", step_errors));

    $display("reset_unknown_outputs = %0d", x_count);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 40000);
    $display("  FAIL  timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
