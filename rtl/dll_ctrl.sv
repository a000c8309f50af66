`timescale 1ps/1ps

// DLL loop controller

module dll_ctrl #(
  parameter int WARM_STEP    = 2,
  parameter int PRESET_STEP  = 8,
  parameter int PRESET_RESET = 1023,
  parameter int START_WARM   = 0
) (
  input  logic        upd_clk,
  input  logic        rst_n,
  input  logic        late,
  input  logic        stby,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  input  logic        reg_re,
  output logic [7:0]  reg_rdata,
  output logic [5:0]  bin,
  output logic [14:0] therm,
  output logic        en_dac,
  output logic        en_line,
  output logic        en_conv,
  output logic        en_out,
  output logic        asleep,
  output logic        lock,
  output logic [9:0]  code
);

  // Register addresses
  localparam logic [2:0] ADDR_CTRL      = 3'd0;
  localparam logic [2:0] ADDR_LOCKWIN   = 3'd1;
  localparam logic [2:0] ADDR_PRESET_LO = 3'd2;
  localparam logic [2:0] ADDR_PRESET_HI = 3'd3;
  localparam logic [2:0] ADDR_STATUS    = 3'd4;
  localparam logic [2:0] ADDR_CODE_LO   = 3'd5;
  localparam logic [2:0] ADDR_CODE_HI   = 3'd6;

  // States
  localparam logic [2:0] S_SEARCH = 3'd0;
  localparam logic [2:0] S_FINE   = 3'd1;
  localparam logic [2:0] S_LOCK   = 3'd2;
  localparam logic [2:0] S_WARM   = 3'd3;
  localparam logic [2:0] S_ENTRY  = 3'd4;
  localparam logic [2:0] S_SLEEP  = 3'd5;

  localparam logic [9:0]  CODE_TOP     = 10'd1023;
  localparam logic [9:0]  PRESET_INIT  = PRESET_RESET;
  localparam logic [9:0]  CODE_INIT    = (START_WARM != 0) ? PRESET_INIT : CODE_TOP;
  localparam logic [2:0]  STATE_INIT   = (START_WARM != 0) ? S_WARM : S_SEARCH;
  localparam logic signed [12:0] STEP_WARM = WARM_STEP;
  localparam logic signed [12:0] STEP_PRESET = PRESET_STEP;

  // Decisions captured on the two updates after a jump still reflect the old
  // code when L is 3, so they are discarded.
  localparam logic [1:0]  SETTLE       = 2'd2;
  localparam logic [6:0]  RELOCK_LIMIT = 7'd63;

  // Register file
  logic [1:0] upd_div;
  logic [1:0] search_wait;
  logic [3:0] win;
  logic [3:0] lol_codes;
  logic [9:0] preset;
  logic [1:0] code_hi_held;

  // Loop state
  logic [2:0] state, state_n;
  logic [9:0] code_n, code_d1, code_d2;
  logic [2:0] act_count;
  logic [1:0] blank, blank_n;
  logic       last, last_n;
  logic       last_valid, last_valid_n;
  logic [3:0] run, run_n;
  logic [3:0] push, push_n;
  logic [3:0] excursion, excursion_n;
  logic [1:0] reversals, reversals_n;
  logic [1:0] entry_count, entry_count_n;
  logic       relock, relock_n;
  logic [6:0] relock_timer, relock_timer_n;
  logic       power_down, power_down_n;
  logic       asleep_n, en_out_n;
  logic       lol, search_fail;
  logic       lol_set;
  logic       stby_meta, stby_sync;

  // Bus commands
  logic write_ctrl, preset_go, restart, read_status;
  assign write_ctrl  = reg_we && reg_addr == ADDR_CTRL;
  assign preset_go   = write_ctrl && reg_wdata[4];
  assign restart     = write_ctrl && reg_wdata[5];
  assign read_status = reg_re && reg_addr == ADDR_STATUS;

  // Synchronize standby request
  always_ff @(posedge upd_clk or negedge rst_n) begin
    if (!rst_n) begin
      stby_meta <= 1'b0;
      stby_sync <= 1'b0;
    end else begin
      stby_meta <= stby;
      stby_sync <= stby_meta;
    end
  end

  // Act every 2^upd_div updates
  logic [2:0] act_mask;
  logic       act;
  always_comb begin
    case (upd_div)
      2'd0:    act_mask = 3'b000;
      2'd1:    act_mask = 3'b001;
      2'd2:    act_mask = 3'b011;
      default: act_mask = 3'b111;
    endcase
  end
  assign act = &(act_count | ~act_mask);

  // Decision bookkeeping
  logic [3:0] win_min;
  logic       take, agree, reversal;
  logic [3:0] run_next;
  assign win_min  = (win == 4'd0) ? 4'd1 : win;
  assign take     = act && blank == 2'd0;
  assign agree    = last_valid && late == last;
  assign reversal = last_valid && late != last;
  assign run_next  = !agree ? 4'd1 : (run == 4'd15) ? run : run + 4'd1;

  // Requested step
  logic               step_go;
  logic signed [12:0] step_size, step;
  assign step_go   = take && (state == S_FINE ||
                              state == S_WARM && !reversal ||
                              state == S_LOCK && run_next >= win_min);
  // A preset can be 200 codes off, so its warm start takes larger steps than a relock
  logic signed [12:0] warm_step;
  assign warm_step = relock ? STEP_WARM : STEP_PRESET;
  assign step_size = (state == S_WARM) ? warm_step : 13'sd1;
  assign step      = !step_go ? 13'sd0 : late ? step_size : -step_size;

  // Saturating step
  logic signed [12:0] code_sum;
  logic [9:0]         code_stepped;
  logic               overflow;
  assign code_sum     = $signed({3'b000, code}) + step;
  assign code_stepped = (code_sum < 0) ? 10'd0 :
                        (code_sum > 13'sd1023) ? CODE_TOP : code_sum[9:0];
  assign overflow     = (step > 0 && code == CODE_TOP) || (step < 0 && code == 10'd0);

  // Count pushes past a rail
  logic [3:0] push_next;
  assign push_next = !overflow ? 4'd0 : (push == 4'd15) ? push : push + 4'd1;

  // Midpoint of the reversal
  // L is 2 or 3, so the code judged by the reversing decision is taken as the
  // mean of the codes two and three updates back. The midpoint then lands
  // within one code of the true one for either latency.
  logic signed [12:0] mid_sum, mid_half;
  logic [9:0]         midpoint;
  assign mid_sum  = $signed({3'b000, code_d1}) + $signed({3'b000, code_d2})
                    + (last ? -warm_step : warm_step);
  assign mid_half = mid_sum >>> 1;
  assign midpoint = (mid_half < 0) ? 10'd0 :
                    (mid_half > 13'sd1023) ? CODE_TOP : mid_half[9:0];

  // Next state
  logic go_search, go_lock, go_midpoint, go_warm, go_relock, go_entry;
  always_comb begin
    state_n        = state;
    blank_n        = (blank != 2'd0) ? blank - 2'd1 : 2'd0;
    last_n         = last;
    last_valid_n   = last_valid;
    run_n          = run;
    push_n         = push;
    excursion_n    = excursion;
    reversals_n    = reversals;
    entry_count_n  = entry_count;
    relock_n       = relock;
    relock_timer_n = (relock_timer != RELOCK_LIMIT) ? relock_timer + 7'd1 : relock_timer;
    power_down_n   = power_down;
    asleep_n       = asleep;
    en_out_n       = en_out;
    lol_set        = 1'b0;
    go_search      = 1'b0;
    go_lock        = 1'b0;
    go_midpoint    = 1'b0;
    go_warm        = 1'b0;
    go_relock      = 1'b0;
    go_entry       = 1'b0;

    case (state)
      // Start one-code stepping from code 1023
      S_SEARCH: begin
        if (blank == 2'd0)
          state_n = S_FINE;
      end

      // Step one code per decision, lock after two reversals
      S_FINE: begin
        if (take) begin
          last_n       = late;
          last_valid_n = 1'b1;
          push_n       = push_next;
          if (reversal)
            reversals_n = reversals + 2'd1;
          if (push_next >= win_min)
            go_search = 1'b1;
          else if (reversal && reversals != 2'd0)
            go_lock = 1'b1;
        end
      end

      // Step after win agreeing decisions, watch for loss of lock
      S_LOCK: begin
        if (take) begin
          last_n       = late;
          last_valid_n = 1'b1;
          run_n        = run_next;
          if (reversal)
            excursion_n = 4'd0;
          if (run_next >= win_min) begin
            run_n = 4'd0;
            if (overflow) begin
              lol_set   = 1'b1;
              go_search = 1'b1;
            end else begin
              if (reversal)
                excursion_n = 4'd1;
              else if (excursion != 4'd15)
                excursion_n = excursion + 4'd1;
              if (lol_codes != 4'd0 && excursion_n >= lol_codes) begin
                lol_set   = 1'b1;
                go_search = 1'b1;
              end
            end
          end
        end
      end

      // Multi-code steps up to the first reversal, then the midpoint
      S_WARM: begin
        if (relock && relock_timer == RELOCK_LIMIT)
          go_search = 1'b1;
        else if (take) begin
          if (reversal) begin
            go_midpoint = 1'b1;
          end else begin
            last_n       = late;
            last_valid_n = 1'b1;
            push_n       = push_next;
            if (push_next >= win_min)
              go_search = 1'b1;
          end
        end
      end

      // Close the output, then power down after four updates
      S_ENTRY: begin
        en_out_n      = 1'b0;
        entry_count_n = entry_count + 2'd1;
        if (entry_count == 2'd3) begin
          power_down_n = 1'b1;
          state_n      = S_SLEEP;
        end
      end

      // Set asleep last
      S_SLEEP: begin
        asleep_n = 1'b1;
      end

      default: go_search = 1'b1;
    endcase

    // Standby and bus commands
    if (state == S_ENTRY || state == S_SLEEP) begin
      if (!stby_sync)
        go_relock = 1'b1;
    end else if (stby_sync) begin
      go_entry = 1'b1;
    end else if (restart) begin
      go_search = 1'b1;
    end else if (preset_go) begin
      go_warm = 1'b1;
    end

    // Apply transitions
    code_n = code_stepped;
    if (go_entry) begin
      state_n       = S_ENTRY;
      code_n        = code;
      entry_count_n = 2'd0;
      en_out_n      = 1'b0;
    end else if (go_relock || go_warm || go_search) begin
      state_n        = go_search ? S_SEARCH : S_WARM;
      code_n         = go_search ? CODE_TOP : go_warm ? preset : code;
      blank_n        = SETTLE;
      last_valid_n   = 1'b0;
      run_n          = 4'd0;
      push_n         = 4'd0;
      excursion_n    = 4'd0;
      reversals_n    = 2'd0;
      relock_n       = go_relock;
      relock_timer_n = 7'd0;
      power_down_n   = 1'b0;
      asleep_n       = 1'b0;
      en_out_n       = 1'b1;
    end else if (go_midpoint && !relock) begin
      // Finish a preset's warm start in one-code steps, since its midpoint can be half a step off
      state_n      = S_FINE;
      code_n       = midpoint;
      blank_n      = SETTLE;
      last_valid_n = 1'b0;
      reversals_n  = 2'd0;
      push_n       = 4'd0;
    end else if (go_midpoint || go_lock) begin
      state_n     = S_LOCK;
      run_n       = 4'd0;
      push_n      = 4'd0;
      excursion_n = 4'd0;
      relock_n    = 1'b0;
      if (go_midpoint) begin
        code_n  = midpoint;
        blank_n = SETTLE;
      end
    end
  end

  // Loop registers
  always_ff @(posedge upd_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= STATE_INIT;
      code         <= CODE_INIT;
      code_d1      <= CODE_INIT;
      code_d2      <= CODE_INIT;
      act_count    <= 3'd0;
      blank        <= SETTLE;
      last         <= 1'b0;
      last_valid   <= 1'b0;
      run          <= 4'd0;
      push         <= 4'd0;
      excursion    <= 4'd0;
      reversals    <= 2'd0;
      entry_count  <= 2'd0;
      relock       <= 1'b0;
      relock_timer <= 7'd0;
      power_down   <= 1'b0;
      asleep       <= 1'b0;
      en_out       <= 1'b1;
      lol          <= 1'b0;
      search_fail  <= 1'b0;
    end else begin
      state        <= state_n;
      code         <= code_n;
      code_d1      <= code;
      code_d2      <= code_d1;
      act_count    <= act_count + 3'd1;
      blank        <= blank_n;
      last         <= last_n;
      last_valid   <= last_valid_n;
      run          <= run_n;
      push         <= push_n;
      excursion    <= excursion_n;
      reversals    <= reversals_n;
      entry_count  <= entry_count_n;
      relock       <= relock_n;
      relock_timer <= relock_timer_n;
      power_down   <= power_down_n;
      asleep       <= asleep_n;
      en_out       <= en_out_n;
      lol          <= lol_set || (lol && !read_status);
      search_fail  <= search_fail && !read_status;
    end
  end

  // Register writes
  always_ff @(posedge upd_clk or negedge rst_n) begin
    if (!rst_n) begin
      upd_div     <= 2'd0;
      search_wait <= 2'd2;
      win         <= 4'd5;
      lol_codes   <= 4'd8;
      preset      <= PRESET_INIT;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          upd_div     <= reg_wdata[1:0];
          search_wait <= reg_wdata[3:2];
        end
        ADDR_LOCKWIN: begin
          win       <= reg_wdata[3:0];
          lol_codes <= reg_wdata[7:4];
        end
        ADDR_PRESET_LO: preset[7:0] <= reg_wdata;
        ADDR_PRESET_HI: preset[9:8] <= reg_wdata[1:0];
        default: ;
      endcase
    end
  end

  // Register reads
  // Reading CODE_LO holds the upper bits, so a read of CODE_LO then CODE_HI
  // returns one code even while the loop steps.
  always_ff @(posedge upd_clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata    <= 8'd0;
      code_hi_held <= CODE_INIT[9:8];
    end else if (reg_re) begin
      case (reg_addr)
        ADDR_CTRL:      reg_rdata <= {4'd0, search_wait, upd_div};
        ADDR_LOCKWIN:   reg_rdata <= {lol_codes, win};
        ADDR_PRESET_LO: reg_rdata <= preset[7:0];
        ADDR_PRESET_HI: reg_rdata <= {6'd0, preset[9:8]};
        ADDR_STATUS:    reg_rdata <= {1'b0, state, asleep, search_fail, lol, lock};
        ADDR_CODE_LO: begin
          reg_rdata    <= code[7:0];
          code_hi_held <= code[9:8];
        end
        ADDR_CODE_HI:   reg_rdata <= {6'd0, code_hi_held};
        default:        reg_rdata <= 8'd0;
      endcase
    end
  end

  // Lock flag
  assign lock = state == S_LOCK;

  // Enables
  // The analog enables fall only while stby is still high, so they rise as
  // soon as stby falls, ahead of the synchronizer.
  assign en_dac  = !(power_down && stby);
  assign en_line = !(power_down && stby);
  assign en_conv = !(power_down && stby);

  // Decode the DAC bits
  // The decoder stays unregistered to keep the loop latency at 2 or 3.
  assign bin = code[5:0];
  for (genvar i = 0; i < 15; i++) begin : decode
    assign therm[i] = code[9:6] > i;
  end

endmodule
