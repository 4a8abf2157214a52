// baglin_cal self-checking bench
`timescale 1ns/1ps

module tb_baglin_cal;

  localparam real TCLK = 50.0;
  localparam integer SEED = 20240611;
  localparam integer START_CLOCKS = 12;
  localparam integer BIT_CLOCKS = 8;
  localparam integer SYNC_EDGES = 2;
  localparam integer FIRST_START = SYNC_EDGES + 1;
  localparam integer FIRST_BIT = FIRST_START + START_CLOCKS;
  localparam integer FIRST_HOLD = FIRST_BIT + 4 * BIT_CLOCKS + 7;
  localparam logic [12:0] RESET_LEVELS = {5'd16, 8'b1000_0010};

  // release modes
  localparam integer REL_RANDOM = 0;
  localparam integer REL_1PS_BEFORE = 1;
  localparam integer REL_1PS_AFTER = 2;
  localparam integer REL_SAME_BEFORE = 3;
  localparam integer REL_SAME_AFTER = 4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [4:0] code;
  logic       pre, step, half, phase, chop, strobe, pd, done;

  integer failures = 0;
  integer unknowns = 0;
  integer seed = SEED;
  logic   clk_on = 1'b0;

  baglin_cal dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp),
    .code(code), .pre(pre), .step(step), .half(half), .phase(phase),
    .chop(chop), .strobe(strobe), .pd(pd), .done(done)
  );

  // clock; a release in the same time step as a rising edge, in either order
  integer rel_same = 0;

  always #(TCLK / 2) if (clk_on) begin
    if (!clk && rel_same == REL_SAME_BEFORE) begin
      rel_same = 0;
      rst_n = 1'b1;
    end
    clk = ~clk;
    if (clk && rel_same == REL_SAME_AFTER) begin
      rel_same = 0;
      #0 rst_n = 1'b1;
    end
  end

  // comparator: 0 behavioural, 1 stuck at 0, 2 stuck at 1, 3 set by the test
  integer cmp_mode = 0;
  real    zero = 0.0;

  // valid from a few ns after strobe rises until just after it falls; the controller reads it
  // at the falling edge half way through A
  always @(posedge strobe) if (cmp_mode == 0) #3 cmp = (($itor(code) - 0.5) > zero);
  always @(negedge strobe) if (cmp_mode == 0) #1 cmp = 1'bx;

  task automatic set_cmp(input integer mode, input real z);
    cmp_mode = mode;
    zero = z;
    case (mode)
      1:       cmp = 1'b0;
      2:       cmp = 1'b1;
      default: cmp = 1'bx;
    endcase
  endtask

  function automatic logic [12:0] outputs;
    return {code, pre, step, half, phase, chop, strobe, pd, done};
  endfunction

  // reference: n counts the rising edges that saw rst_n high
  realtime    t_edge = -1.0;
  realtime    t_nedge = -1.0;
  realtime    t_rel = -1.0;
  realtime    t_fall = -1.0;
  logic       tie_counts = 1'b1;
  integer     n = 0;
  logic [4:0] res_m = 5'd0;
  integer     cmp_unknown = 0;

  always @(posedge rst_n) t_rel = $realtime;

  always @(negedge rst_n) begin
    t_fall = $realtime;
    n = 0;
    res_m = 5'd0;
  end

  // count the last rising edge (called an eighth of a period after it)
  task automatic advance;
    if (rst_n === 1'b1 && t_rel > t_fall &&
        (t_rel < t_edge || (t_rel == t_edge && tie_counts)))
      n = n + 1;
  endtask

  // the decision of bit k at the falling edge of its A clock
  function automatic logic in_a;
    return n >= FIRST_BIT && n < FIRST_HOLD && (n - FIRST_BIT) % BIT_CLOCKS == 6;
  endfunction

  task automatic decide;
    if (rst_n === 1'b1 && in_a()) begin
      if (cmp !== 1'b0 && cmp !== 1'b1) cmp_unknown = cmp_unknown + 1;
      res_m[4 - (n - FIRST_BIT) / BIT_CLOCKS] = ~cmp;
    end
  endtask

  // expected levels after edge n; late: after the falling edge that follows it
  function automatic logic [12:0] expected(input logic late);
    integer j, s, kb;
    logic [4:0] c;
    logic e_pre, e_step, e_half, e_phase, e_chop, e_strobe;
    if (rst_n !== 1'b1 || n < FIRST_START) return RESET_LEVELS;
    if (n < FIRST_BIT) return {5'd16, 8'b1000_0000};
    if (n >= FIRST_HOLD) return {res_m, 8'b1000_0011};
    j = (n - FIRST_BIT) / BIT_CLOCKS;
    s = (n - FIRST_BIT) % BIT_CLOCKS;
    kb = 4 - j;
    // S1 -d/2, S2 +d, S3 -d/2, S4 +d/2, S5 -d, S6 +d/2, A strobe, B pre
    e_step   = (s <= 5);
    e_half   = (s == 0 || s == 2 || s == 3 || s == 5);
    e_phase  = (s == 0 || s == 2 || s == 4);
    e_chop   = (s >= 3 && s <= 6);
    e_strobe = (s == 6);
    e_pre    = (s >= 6);
    // the trial code with bit k set, until A's falling edge decides bit k and sets bit k - 1
    if ((s == 6 && late) || s == 7) c = (kb > 0) ? (res_m | (5'd1 << (kb - 1))) : res_m;
    else                            c = res_m | (5'd1 << kb);
    return {c, e_pre, e_step, e_half, e_phase, e_chop, e_strobe, 1'b0, 1'b0};
  endfunction

  // unknown output bits
  function automatic integer count_x;
    logic [12:0] v;
    integer i, nx;
    v = outputs();
    nx = 0;
    for (i = 0; i < 13; i = i + 1) if (v[i] !== 1'b0 && v[i] !== 1'b1) nx = nx + 1;
    return nx;
  endfunction

  // cycle check at mid-period
  logic   check_on = 1'b0;
  integer cycle_errors = 0;
  integer cycles_checked = 0;
  integer calibrations = 0;
  integer strobe_seen = 0;

  // check the outputs an eighth of a period after a rising edge, a quarter after a falling one
  task automatic check(input logic late);
    integer nx;
    logic [12:0] e, o;
    e = expected(late);
    o = outputs();
    nx = count_x();
    unknowns = unknowns + nx;
    cycles_checked = cycles_checked + 1;
    if (nx != 0 || o !== e) begin
      if (cycle_errors < 10)
        $display("  t=%0t n=%0d got code=%0d %b, want code=%0d %b (pre step half phase chop strobe pd done)",
                 $time, n, o[12:8], o[7:0], e[12:8], e[7:0]);
      cycle_errors = cycle_errors + 1;
    end
  endtask

  // half periods are counted in their own time steps, apart from any release at an edge
  always @(posedge clk) begin : rise
    t_edge = $realtime;
    #(TCLK / 16) advance();
    #(TCLK / 16) if (check_on) check(1'b0);
  end

  always @(negedge clk) begin : fall
    t_nedge = $realtime;
    decide();
    #(TCLK / 4) if (check_on) check(1'b1);
  end

  // outputs change only at a rising edge or at reset; the code also at a falling edge
  integer off_edge = 0;

  always @(pre or step or half or phase or chop or strobe or pd or done)
    if (check_on && $realtime != t_edge && $realtime != t_fall) begin
      if (off_edge < 10) $display("  t=%0t output changed off the clock edge", $time);
      off_edge = off_edge + 1;
    end

  always @(code)
    if (check_on && $realtime != t_edge && $realtime != t_nedge && $realtime != t_fall) begin
      if (off_edge < 10) $display("  t=%0t code changed off the clock edges", $time);
      off_edge = off_edge + 1;
    end

  // strobe within the start count
  integer pd_low_clocks = 0;
  integer early_strobes = 0;

  always @(posedge clk) begin
    if (!rst_n || pd) pd_low_clocks = 0;
    else pd_low_clocks = pd_low_clocks + 1;
  end

  always @(posedge strobe) begin
    strobe_seen = strobe_seen + 1;
    if (pd_low_clocks < START_CLOCKS) early_strobes = early_strobes + 1;
  end

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s", what);
  endtask

  function automatic integer nearest(input real z);
    integer r;
    r = $rtoi($floor(z + 0.5));
    if (r < 0) r = 0;
    if (r > 31) r = 31;
    return r;
  endfunction

  function automatic integer urand(input integer span);
    integer r;
    r = $random(seed);
    if (r < 0) r = -r;
    return r % span;
  endfunction

  // reset, then release at a random clock phase or next to a rising edge
  task automatic reset_release(input integer low_clocks, input integer mode);
    integer offset_ps;
    @(posedge clk);
    #(TCLK / 4) rst_n = 1'b0;
    #1;
    if (outputs() !== RESET_LEVELS) fail("asynchronous reset levels");
    repeat (low_clocks) @(posedge clk);
    tie_counts = (mode != REL_SAME_AFTER);
    case (mode)
      REL_1PS_BEFORE: #(TCLK - 0.001) rst_n = 1'b1;
      REL_1PS_AFTER:  #(0.001) rst_n = 1'b1;
      REL_SAME_BEFORE, REL_SAME_AFTER: begin
        rel_same = mode;
        wait (rst_n === 1'b1);
      end
      default: begin
        offset_ps = 1 + urand(49998);
        #(offset_ps * 0.001) rst_n = 1'b1;
      end
    endcase
  endtask

  // one calibration from release to hold
  task automatic calibrate(input string name, input integer expected_code,
                           input integer hold_clocks, input integer mode);
    integer e0, s0, clocks;
    logic [4:0] held;
`ifdef GATE_NETLIST
    // In a zero-delay gate netlist a release in the edge's own time step is decided by the order
    // of delta cycles through the cell models, as silicon may go either way: 1 ps off the edge.
    if (mode == REL_SAME_BEFORE) mode = REL_1PS_BEFORE;
    else if (mode == REL_SAME_AFTER) mode = REL_1PS_AFTER;
`endif
    e0 = cycle_errors;
    s0 = strobe_seen;
    calibrations = calibrations + 1;
    early_strobes = 0;
    reset_release(1 + urand(4), mode);
    // a release just before an edge in its time step counts that edge
    clocks = (mode == REL_SAME_BEFORE) ? 1 : 0;
    while (done !== 1'b1 && clocks < 200) begin
      @(posedge clk);
      #1;
      clocks = clocks + 1;
    end
    if (done !== 1'b1) fail({name, ": no done"});
    if (early_strobes != 0) fail({name, ": strobe within the start count"});
    if (strobe_seen - s0 != 5) fail({name, ": strobe count"});
    if (clocks != FIRST_HOLD) fail($sformatf("%s: done after %0d clocks", name, clocks));
    if (code !== expected_code[4:0]) fail($sformatf("%s: code %0d, want %0d", name, code, expected_code));
    held = code;
    repeat (hold_clocks) begin
      @(posedge clk);
      #1;
      if (code !== held || done !== 1'b1 || pd !== 1'b1 || pre !== 1'b1 ||
          step !== 1'b0 || half !== 1'b0 || phase !== 1'b0 || chop !== 1'b0 ||
          strobe !== 1'b0)
        fail({name, ": hold levels"});
    end
    if (cycle_errors != e0) fail($sformatf("%s: %0d cycles off the sequence", name, cycle_errors - e0));
  endtask

  integer kk, f, nx0, nx1, e_strobe0;
  real    z;

  initial begin
    // reset test: asynchronous assert, no clock
    $display("reset: asynchronous assert, release at a fixed phase");
    rst_n = 1'b0;
    set_cmp(0, 0.3);
    #10;
    nx0 = count_x();
    unknowns = unknowns + nx0;
    if (nx0 != 0) fail($sformatf("reset: %0d outputs unknown with rst_n low", nx0));
    if (outputs() !== RESET_LEVELS)
      fail("reset levels without clock");
    clk_on = 1'b1;
    check_on = 1'b1;
    repeat (3) @(posedge clk);
    #(7.3) rst_n = 1'b1;
    repeat (FIRST_START) @(posedge clk);
    #1;
    nx1 = count_x();
    if (nx1 != 0) fail($sformatf("reset: %0d outputs unknown after release", nx1));
    wait (done === 1'b1);
    @(posedge clk);
    #1;
    if (code !== 5'd0) fail("reset: first calibration");

    // zeros at k + 0.3 and k + 0.7
    $display("zeros: k + 0.3 and k + 0.7, k = -1 to 32, random release phases");
    for (kk = -1; kk <= 32; kk = kk + 1)
      for (f = 0; f < 2; f = f + 1) begin
        z = kk + (f ? 0.7 : 0.3);
        set_cmp(0, z);
        calibrate($sformatf("zero %0.1f", z), nearest(z), 2, REL_RANDOM);
      end

    // stuck comparators
    $display("stuck comparators");
    set_cmp(1, 0.0);
    calibrate("stuck at 0", 31, 4, REL_RANDOM);
    set_cmp(2, 0.0);
    calibrate("stuck at 1", 0, 4, REL_RANDOM);

    // release next to a rising edge
    $display("release 1 ps before and after a rising edge, and in its time step both ways");
    set_cmp(0, 5.3);
    calibrate("release 1 ps before an edge", 5, 2, REL_1PS_BEFORE);
    set_cmp(0, 26.7);
    calibrate("release 1 ps after an edge", 27, 2, REL_1PS_AFTER);
    set_cmp(0, 11.7);
    calibrate("release before an edge, same time step", 12, 2, REL_SAME_BEFORE);
    set_cmp(0, 18.3);
    calibrate("release after an edge, same time step", 18, 2, REL_SAME_AFTER);

    // reset during a strobe
    $display("reset during a strobe");
    set_cmp(0, 7.3);
    e_strobe0 = cycle_errors;
    reset_release(2, REL_RANDOM);
    // third strobe: A of bit 2
    repeat (FIRST_BIT + 2 * BIT_CLOCKS + 6) @(posedge clk);
    #(11.1);
    if (strobe !== 1'b1) fail("reset during a strobe: no strobe");
    rst_n = 1'b0;
    #1;
    if (outputs() !== RESET_LEVELS) fail("reset during a strobe: levels");
    if (cycle_errors != e_strobe0) fail("reset during a strobe: cycles off the sequence before it");
    repeat (2) @(posedge clk);
    set_cmp(0, 21.7);
    calibrate("after a reset during a strobe", 22, 4, REL_RANDOM);

    // long hold with a noisy comparator
    $display("hold against a noisy comparator");
    set_cmp(0, 9.7);
    calibrate("long hold", 10, 0, REL_RANDOM);
    begin : noisy
      logic [4:0] held;
      integer i, e0;
      held = code;
      e0 = cycle_errors;
      cmp_mode = 3;
      for (i = 0; i < 100; i = i + 1) begin
        @(negedge clk);
        cmp = urand(2);
        #1;
        if (code !== held || done !== 1'b1 || pd !== 1'b1 || strobe !== 1'b0)
          fail("hold against comparator");
      end
      if (cycle_errors != e0) fail("hold against comparator: cycles off the sequence");
    end

    check_on = 1'b0;
    if (off_edge != 0) fail($sformatf("%0d output changes off the clock edge", off_edge));
    if (cmp_unknown != 0) fail($sformatf("%0d decisions on an unknown comparator", cmp_unknown));
    $display("calibrations = %0d, cycles checked = %0d, off the sequence = %0d",
             calibrations, cycles_checked, cycle_errors);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

  // watchdog: stop without figures
  initial begin
    #(2_000_000);
    $display("TIMEOUT: bench did not finish");
    $fatal(1);
  end

endmodule
