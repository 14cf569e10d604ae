// tb_sar_cal -- self-checking bench of rtl/sar_cal.sv (rows sar_bench: sar.failures max 0).
//
// The bench numbers rising CLK edges n = 1, 2, ... from the first one after EN rises and
// holds the DUT to the schedule written at the top of rtl/sar_cal.sv, derived here from the
// architecture, not from the DUT:
//   code 16 for n <= 12; trial b=3 on n = 13-14, b=2 on 15-16, b=1 on 17, b=0 on 18;
//   DEC sampled on n = 13, 15, 17, 18, 19; final code with DONE from n = 19 (search start
//   n = 12, so DONE 7 cycles after it, within the 8 allowed).
// Comparator models (decide on the falling edge, DEC valid 1 ns later, 1 = above threshold):
//   IDEAL   DEC = (code >= T)
//   SLOW    as IDEAL, but DEC = 0 (tank not started) until 250 ns after EN rises (R7), and
//           the wrong answer on the first falling edge after a code step of 4 LSB or more
//           (an unsettled DAC, tank and detector, R13)
//   STUCK0, STUCK1, TOGGLE (DEC inverts on every falling edge)
// Cases: every T in 0..32 with IDEAL and with SLOW; DEC stuck 0, stuck 1, toggling in both
// phases; EN swept +-1 ns around a CLK edge; EN dropping during the wait, the search and after
// DONE, for a glitch shorter than a cycle and for two cycles, then a full calibration.
// Each case is watched for 56 edges, so the final code and DONE must hold past a wrap of a
// 5-bit cycle counter. Every mismatch of code, DONE or FAIL on a cycle, and every wrong
// reset value, counts as one miss. Prints "failures = N" and "cases = N". Diagnostics use ':' so that they read as no figure.

`timescale 1ns / 1ps

module tb_sar_cal;

  localparam real TCLK = 25.0;  // 40 MHz
  localparam int  NRUN = 56;    // edges observed after EN rises: DONE must hold past a 5-bit counter wrap
  localparam int  N_SEARCH = 12; // edge on which the first trial (code 16) is applied
  localparam int  N_DONE = 19;   // edge on which the final code and DONE appear

  typedef enum int {IDEAL, SLOW, STUCK0, STUCK1, TOGGLE} mode_t;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       dec = 1'b0;
  logic [4:0] code;
  logic       done, fail;

  sar_cal dut (.clk(clk), .en(en), .dec(dec), .code(code), .done(done), .fail(fail));

  always #(TCLK / 2.0) clk = ~clk;

  int    failures = 0;
  int    cases = 0;
  mode_t mode = IDEAL;
  int    thr = 16;
  string tag = "";

  // EN offsets around a rising edge, thresholds for the sweep, edges after which EN drops
  real offs [0:5] = '{-1.0, -0.5, -0.1, 0.1, 0.5, 1.0};
  int  tsw  [0:3] = '{5, 16, 17, 31};
  int  drops [0:5] = '{5, 12, 13, 15, 18, 20};

  // ---- edge bookkeeping ----
  int     n = 0;            // rising edges since EN rose
  realtime t_en = 0.0;      // time EN last rose
  logic   dec_at [0:NRUN+2];
  logic [4:0] code_at [0:NRUN+2];
  logic   done_at [0:NRUN+2];
  logic   fail_at [0:NRUN+2];

  task automatic miss(input string what);
    failures++;
    $display("MISS %s: %s (t:%0.1f ns)", tag, what, $realtime);
  endtask

  always @(posedge clk) begin
    if (en) begin
      n = n + 1;
      if (n <= NRUN + 2) dec_at[n] = dec;  // value the DUT samples on this edge
    end
  end

  // outputs in the middle of each cycle (settled since the rising edge)
  always @(negedge clk) begin
    if (en && n <= NRUN + 2) begin
      code_at[n] = code;
      done_at[n] = done;
      fail_at[n] = fail;
    end
    if (!en) begin
      if (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0)
        miss($sformatf("in reset code:%0d done:%b fail:%b", code, done, fail));
    end
  end

  // ---- comparator model ----
  logic [4:0] code_prev_fall = 5'd16;
  always @(negedge clk) begin : comparator
    logic truth;
    truth = ({1'b0, code} >= thr[5:0]);
    case (mode)
      IDEAL:  dec <= #1 truth;
      SLOW: begin
        if ($realtime - t_en < 250.0) dec <= #1 1'b0;
        else if (int'(code) - int'(code_prev_fall) >= 4 || int'(code_prev_fall) - int'(code) >= 4)
          dec <= #1 ~truth;
        else dec <= #1 truth;
      end
      STUCK0: dec <= #1 1'b0;
      STUCK1: dec <= #1 1'b1;
      TOGGLE: dec <= #1 ~dec;
      default: dec <= #1 1'bx;
    endcase
    code_prev_fall = code;
  end

  // ---- helpers ----
  task automatic clear_record();
    for (int i = 0; i <= NRUN + 2; i++) begin
      dec_at[i] = 1'bx; code_at[i] = 5'bx; done_at[i] = 1'bx; fail_at[i] = 1'bx;
    end
  endtask

  // raise EN at off ns from the next rising edge (off < 0: before it)
  task automatic raise_en(input real off);
    @(posedge clk);
    #(TCLK + off);
    clear_record();
    n = 0;
    t_en = $realtime;
    en = 1'b1;
  endtask

  task automatic drop_en(input real low_ns);
    en = 1'b0;
    #0.1;  // asynchronous: no clock edge needed
    if (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0)
      miss($sformatf("EN fell, no async reset: code:%0d done:%b fail:%b", code, done, fail));
    #(low_ns - 0.1);
  endtask

  task automatic wait_edges(input int k);
    while (n < k) @(negedge clk);
    #2;  // after this cycle's record
  endtask

  // Check the trace against the schedule, from the DEC values the DUT saw on the
  // documented sampling edges. exp_t >= 0: the ideal loop's answer must also be T.
  task automatic check_trace(input int exp_t);
    int r, trial, lowest, exp_code, b;
    logic exp_fail;
    int sample_n [0:4];
    int apply_n [0:4];
    int code_exp [0:NRUN+2];
    // b = 4..0 (index 4 - b): trial applied on apply_n, decision sampled on sample_n
    apply_n  = '{12, 13, 15, 17, 18};
    sample_n = '{13, 15, 17, 18, 19};
    r = 0;
    for (int i = 0; i <= NRUN; i++) code_exp[i] = 16;
    for (int i = 0; i < 5; i++) begin
      b = 4 - i;
      trial = r | (1 << b);
      for (int j = apply_n[i]; j <= NRUN; j++) code_exp[j] = trial;
      if (dec_at[sample_n[i]] === 1'b0) r = r | (1 << b);
      else if (dec_at[sample_n[i]] !== 1'b1) miss($sformatf("bench: DEC unknown at n:%0d", sample_n[i]));
    end
    lowest = r + 1;
    exp_fail = (lowest == 32) || (lowest <= 4);
    exp_code = exp_fail ? 16 : lowest;
    for (int j = N_DONE; j <= NRUN; j++) code_exp[j] = exp_code;
    for (int j = 1; j <= NRUN; j++) begin
      if (code_at[j] !== code_exp[j][4:0])
        miss($sformatf("n:%0d code:%0d expected:%0d", j, code_at[j], code_exp[j]));
      if (done_at[j] !== (j >= N_DONE))
        miss($sformatf("n:%0d done:%b expected:%b", j, done_at[j], j >= N_DONE));
      if (fail_at[j] !== ((j >= N_DONE) && exp_fail))
        miss($sformatf("n:%0d fail:%b expected:%b", j, fail_at[j], (j >= N_DONE) && exp_fail));
    end
    if (N_DONE - N_SEARCH > 8) miss("bench: schedule longer than 8 cycles");
    if (exp_t >= 0) begin
      if (exp_t <= 4 || exp_t == 32) begin
        if (!(fail_at[NRUN] === 1'b1 && code_at[NRUN] === 5'd16 && done_at[NRUN] === 1'b1))
          miss($sformatf("T:%0d expected FAIL at 16, got code:%0d done:%b fail:%b",
                         exp_t, code_at[NRUN], done_at[NRUN], fail_at[NRUN]));
      end else begin
        if (!(fail_at[NRUN] === 1'b0 && code_at[NRUN] === exp_t[4:0] && done_at[NRUN] === 1'b1))
          miss($sformatf("T:%0d expected code %0d, got code:%0d done:%b fail:%b",
                         exp_t, exp_t, code_at[NRUN], done_at[NRUN], fail_at[NRUN]));
      end
    end
  endtask

  // one calibration from EN low: EN rises off ns around an edge, NRUN edges observed
  task automatic run_case(input mode_t m, input int t, input real off, input string name);
    mode = m;
    thr = t;
    tag = name;
    cases++;
    en = 1'b0;
    repeat (3) @(negedge clk);
    raise_en(off);
    wait_edges(NRUN);
    check_trace((m == IDEAL || m == SLOW) ? t : -1);
    en = 1'b0;
  endtask

  // EN falls after edge drop_n plus frac of a cycle, stays low low_ns, and rises again;
  // the calibration from the second rise must be whole
  task automatic run_drop(input int t, input int drop_n, input real frac, input real low_ns);
    mode = IDEAL;
    thr = t;
    tag = $sformatf("drop n:%0d+%0.2f low:%0.1f ns T:%0d", drop_n, frac, low_ns, t);
    cases++;
    en = 1'b0;
    repeat (3) @(negedge clk);
    raise_en(2.0);
    while (n < drop_n) begin
      @(posedge clk);
      #0.05;  // after the bench's edge count
    end
    #(frac * TCLK - 0.05);
    drop_en(low_ns);
    clear_record();
    n = 0;
    t_en = $realtime;
    en = 1'b1;
    wait_edges(NRUN);
    check_trace(t);
    en = 1'b0;
  endtask

  initial begin
    #(3 * TCLK);
    // every threshold code, ideal and slow comparator
    for (int t = 0; t <= 32; t++) run_case(IDEAL, t, 3.0, $sformatf("ideal T:%0d", t));
    for (int t = 0; t <= 32; t++) run_case(SLOW, t, 3.0, $sformatf("slow T:%0d", t));
    // broken comparator (R6)
    run_case(STUCK0, 0, 3.0, "dec stuck 0");
    run_case(STUCK1, 0, 3.0, "dec stuck 1");
    dec = 1'b0; run_case(TOGGLE, 0, 3.0, "dec toggling from 0");
    dec = 1'b1; run_case(TOGGLE, 0, 3.0, "dec toggling from 1");
    // EN around a clock edge (R7)
    foreach (offs[i]) begin
      foreach (tsw[j]) begin
        run_case(IDEAL, tsw[j], offs[i], $sformatf("en sweep %0.2f ns ideal T:%0d", offs[i], tsw[j]));
        run_case(SLOW, tsw[j], offs[i], $sformatf("en sweep %0.2f ns slow T:%0d", offs[i], tsw[j]));
      end
    end
    // EN dropping mid-run: wait, first trial, 8-step, 4-step, 1-step, after DONE
    foreach (drops[i]) begin
      run_drop(13, drops[i], 0.3, 3.0);
      run_drop(22, drops[i], 0.7, 50.0);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
