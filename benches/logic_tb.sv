`timescale 1ns / 1ps

// The loop model samples the logic's pins where the decision core does, and a reference search
// replays the model's decisions one at a time to give each frame's codes and sgn_b.

module logic_tb;

  // loop model, in uV
  int vdd_mv;
  int offset_uv;
  int inl_uv[32];
  int decision_os_uv;
  int sign_os_uv;
  int noise_seed;
  int noise_decision_uv[32];
  int noise_sign_uv[32];

  // comparator delay from strobe to output
  localparam realtime COMPARE_NS = 5.0;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, worse = 1'b0, sgn = 1'b0;
  logic [4:0] code;
  logic [7:0] h;
  logic sgn_b, busy, done, at_limit, sign_frame;

  search dut (.*);

  always #50 clk = ~clk;

  int failures = 0;
  int case_failures = 0;
  int cases = 0;
  string case_name = "reset";

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (case_failures <= 4) $display("FAIL %s at %0t ns: %s", case_name, $realtime, what);
  endtask

  function automatic int lsb_uv();
    return vdd_mv * 1000 / 225;
  endfunction

  // F - T at the channel input with the DAC at code c
  function automatic int error_uv(input int c);
    return offset_uv + (c - 16) * lsb_uv() + inl_uv[c];
  endfunction

  function automatic int magnitude(input int v);
    return v < 0 ? -v : v;
  endfunction

  function automatic bit sign_decision(input int c, input int frame);
    return error_uv(c) + sign_os_uv + noise_sign_uv[frame] > 0;
  endfunction

  function automatic bit worse_decision(input int before_uv, input int after_uv, input int frame);
    return after_uv - before_uv + decision_os_uv + noise_decision_uv[frame] > 0;
  endfunction

  // one side of the rectifier: straight when the sign is 1, crossed when 0
  function automatic int held_uv(input int c, input bit sign);
    return sign ? error_uv(c) : -error_uv(c);
  endfunction

  // loop model on the logic's pins

  int held_b_uv, held_a_uv;
  bit q_sign, q_dec;
  int frame_seen = 0;

  // Cb holds at the end of half 1, Ca at the end of half 5
  always @(posedge clk) begin
    if (h[0] && h[1]) held_b_uv = held_uv(code, sgn_b);
    if (h[4] && h[5]) held_a_uv = held_uv(code, q_sign);
  end

  // The sign comparator strobes in the middle of ph3, the decision comparator in the middle of
  // ph4. Each output is right only for the 100 ns after its strobe, across the one rising edge at
  // which the logic samples it, and carries the opposite value elsewhere, so that a sample taken
  // at another edge is caught.
  always @(negedge clk) begin
    if (!busy) frame_seen = 0;
    if (h[4] && !h[5]) begin
      q_sign = sign_decision(code, frame_seen);
      frame_seen++;
    end
    if (h[6] && !h[7]) q_dec = worse_decision(held_b_uv, held_a_uv, frame_seen - 1);
    sgn   <= #(COMPARE_NS) q_sign ^ !(h[4] && !h[5]);
    worse <= #(COMPARE_NS) q_dec ^ !(h[6] && !h[7]);
  end

  // reference search on the model, one decision at a time

  int ref_decisions, ref_final;
  bit ref_limit, ref_sgn_b_final;
  int ref_before[32], ref_after[32];
  bit ref_sgn_b[32];

  task automatic reference();
    int k, step, reversals, trial;
    bit before_sign, after_sign, blocked, rejected;

    k = 16;
    step = 1;
    reversals = 0;
    ref_decisions = 0;
    ref_before[0] = 16;
    ref_after[0] = 16;
    before_sign = sign_decision(16, 0);

    while (reversals < 2 && ref_decisions < 24) begin
      ref_decisions++;
      trial = k + step;
      blocked = trial < 0 || trial > 31;
      ref_before[ref_decisions] = k;
      ref_after[ref_decisions] = blocked ? k : trial;
      ref_sgn_b[ref_decisions] = before_sign;
      if (blocked) begin
        rejected = 1'b1;
      end else begin
        after_sign = sign_decision(trial, ref_decisions);
        rejected = worse_decision(held_uv(k, before_sign), held_uv(trial, after_sign), ref_decisions);
      end
      if (rejected) begin
        step = -step;
        reversals++;
      end else begin
        k = trial;
        before_sign = after_sign;
      end
    end

    ref_final = k;
    ref_limit = k == 0 || k == 31;
    ref_sgn_b_final = before_sign;
  endtask

  // code that minimises |F-T|
  function automatic int best_code();
    int best = 0;
    for (int c = 1; c < 32; c++) if (magnitude(error_uv(c)) < magnitude(error_uv(best))) best = c;
    return best;
  endfunction

  // model settings

  task automatic channel(input string name, input int offset, input int vdd = 1800);
    case_name = name;
    case_failures = 0;
    offset_uv = offset;
    vdd_mv = vdd;
    decision_os_uv = 0;
    sign_os_uv = 0;
    for (int c = 0; c < 32; c++) inl_uv[c] = 0;
    for (int f = 0; f < 32; f++) begin
      noise_decision_uv[f] = 0;
      noise_sign_uv[f] = 0;
    end
  endtask

  task automatic noise(input int sigma_uv, input int seed);
    noise_seed = seed;
    for (int f = 0; f < 32; f++) begin
      noise_decision_uv[f] = $dist_normal(noise_seed, 0, sigma_uv);
      noise_sign_uv[f] = $dist_normal(noise_seed, 0, sigma_uv);
    end
  endtask

  // independent monitors

  // h: each pulse 100 ns, even bits rise at rising edges and odd bits at falling edges
  realtime rose[8];
  logic [7:0] h_last = '0;
  realtime last_rise = -1.0, last_fall = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(h) begin
    for (int i = 0; i < 8; i++) begin
      if (h[i] === 1'b1 && h_last[i] !== 1'b1) begin
        if ($realtime != (i % 2 ? last_fall : last_rise)) fail($sformatf("h%0d rose off its clock edge", i));
        rose[i] = $realtime;
      end
      if (h[i] !== 1'b1 && h_last[i] === 1'b1 && rst_n && $realtime - rose[i] != 100.0)
        fail($sformatf("h%0d high for %0.1f ns", i, $realtime - rose[i]));
    end
    h_last = h;
  end

  // the other outputs move only at rising edges, or at the reset
  always @({code, sgn_b, busy, done, at_limit, sign_frame})
    if (rst_n && $realtime != last_rise) fail("an output moved off a rising edge");

  // idle: only h7 may stay high, into the first half after done
  always @(posedge clk) begin
    #1;
    if (rst_n && !busy && (h & 8'h7f) != 0) fail("h high while idle");
  end

  // stimulus and checks

  task automatic expect_outputs(input string where, input int want_code, input logic [7:0] want_h,
                                input logic want_busy, input logic want_done, input logic want_limit,
                                input logic want_sign_frame);
    if (code !== want_code[4:0]) fail($sformatf("%s: code %0d, want %0d", where, code, want_code));
    if (h !== want_h) fail($sformatf("%s: h %b, want %b", where, h, want_h));
    if (busy !== want_busy || done !== want_done)
      fail($sformatf("%s: busy %b done %b, want %b %b", where, busy, done, want_busy, want_done));
    if (at_limit !== want_limit) fail($sformatf("%s: at_limit %b, want %b", where, at_limit, want_limit));
    if (sign_frame !== want_sign_frame) fail($sformatf("%s: sign_frame %b", where, sign_frame));
  endtask

  task automatic expect_reset(input string where);
    expect_outputs(where, 16, 8'h00, 1'b0, 1'b0, 1'b0, 1'b0);
    if (sgn_b !== 1'b0) fail($sformatf("%s: sgn_b %b", where, sgn_b));
  endtask

  // the next half-phase, 10 ns after its edge
  task automatic next_half();
    @(clk);
    #10;
  endtask

  task automatic raise_start();
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
  endtask

  // Steps through one calibration, from 10 ns after its launch edge, and checks every
  // half-phase against the reference. Returns early, with reset asserted, at frame abort_frame
  // and half abort_half; start falls in frame drop_frame and rises again in frame raise_frame.
  task automatic follow(input int abort_frame = -1, input int abort_half = 0,
                        input int drop_frame = -1, input int raise_frame = -1);
    string where;
    logic [7:0] want_h;
    int want_code;

    for (int f = 0; f <= ref_decisions; f++) begin
      for (int j = 0; j < 8; j++) begin
        if (f > 0 || j > 0) next_half();
        where = $sformatf("frame %0d half %0d", f, j);
        want_h = 8'b1 << j;
        if (f > 0 || j > 0) want_h |= 8'b1 << (j + 7) % 8;
        want_code = j < 2 ? ref_before[f] : ref_after[f];
        expect_outputs(where, want_code, want_h, 1'b1, 1'b0, 1'b0, f == 0);
        if (f > 0 && sgn_b !== ref_sgn_b[f]) fail($sformatf("%s: sgn_b %b, want %b", where, sgn_b, ref_sgn_b[f]));

        if (f == drop_frame && j == 3) start = 1'b0;
        if (f == raise_frame && j == 3) start = 1'b1;
        if (f == abort_frame && j == abort_half) begin
          #17 rst_n = 1'b0;
          return;
        end
      end
    end

    next_half();
    expect_outputs("end", ref_final, 8'h80, 1'b0, 1'b1, ref_limit, 1'b0);
    if (sgn_b !== ref_sgn_b_final) fail($sformatf("end: sgn_b %b, want %b", sgn_b, ref_sgn_b_final));
    next_half();
    expect_outputs("after the end", ref_final, 8'h00, 1'b0, 1'b1, ref_limit, 1'b0);
  endtask

  // After a calibration with start still high: nothing restarts.
  task automatic stays_done();
    repeat (8) begin
      next_half();
      expect_outputs("idle with start high", ref_final, 8'h00, 1'b0, 1'b1, ref_limit, 1'b0);
    end
  endtask

  // One line a case. want_code and want_decisions, where given, are worked out by hand from
  // the model and guard the reference itself.
  task automatic report(input int want_code = -1, input int want_decisions = -1, input bit near = 1'b0);
    string verdict;
    if (want_code >= 0 && (ref_final != want_code || ref_decisions != want_decisions))
      fail($sformatf("reference ends at %0d after %0d, worked out by hand %0d after %0d",
                     ref_final, ref_decisions, want_code, want_decisions));
    if (near && magnitude(ref_final - best_code()) > 1)
      fail($sformatf("final code %0d, %0d minimises |F-T|", ref_final, best_code()));
    cases++;
    verdict = "ok";
    if (case_failures) verdict = $sformatf("%0d checks failed", case_failures);
    $display("case %s: code %0d, at_limit %b; reference code %0d after %0d decisions; best code %0d; %s",
             case_name, code, at_limit, ref_final, ref_decisions, best_code(), verdict);
  endtask

  // A plain calibration: start falls for one clock and rises, so that calibrations run back to back.
  task automatic calibrate(input int want_code = -1, input int want_decisions = -1, input bit near = 1'b0);
    reference();
    raise_start();
    @(posedge clk) #10;
    follow();
    stays_done();
    report(want_code, want_decisions, near);
  endtask

  // A reset asserted 17 ns into half abort_half of frame abort_frame, held, released, and a
  // fresh calibration of the same channel with start held high through the reset.
  task automatic reset_in_frame(input int abort_frame, input int abort_half, input int hold_ns);
    reference();
    raise_start();
    @(posedge clk) #10;
    follow(abort_frame, abort_half);
    #1 expect_reset("1 ns into the reset");
    #(hold_ns) expect_reset("end of the reset");
    if (clk) @(negedge clk); else @(posedge clk);
    #20 rst_n = 1'b1;
    @(posedge clk) #10;
    follow();
    stays_done();
    report();
  endtask

  initial begin
    $timeformat(-9, 1, "", 0);
    channel("reset", 0);
    #1 rst_n = 1'b0;
    #1;
    expect_reset("in reset, before the first clock edge");
    #230 rst_n = 1'b1;

    // offsets of both signs
    channel("+100 mV", 100000);  calibrate(3, 15, 1);
    channel("+37 mV", 37000);    calibrate(11, 7, 1);
    channel("-100 mV", -100000); calibrate(28, 16, 1);
    channel("-37 mV", -37000);   calibrate(21, 7, 1);
    channel("+63 mV", 63000);    calibrate(-1, -1, 1);
    channel("-85 mV", -85000);   calibrate(-1, -1, 1);
    channel("+120 mV", 120000);  calibrate(-1, -1, 1);
    channel("-120 mV", -120000); calibrate(-1, -1, 1);

    // near zero
    channel("0 mV", 0);        calibrate(16, 2, 1);
    channel("+3 mV", 3000);    calibrate(16, 2, 1);
    channel("-3 mV", -3000);   calibrate(16, 2, 1);
    channel("+5 mV", 5000);    calibrate(15, 3, 1);
    channel("-5 mV", -5000);   calibrate(17, 3, 1);
    channel("+4 mV (tie)", 4000); calibrate(-1, -1, 1);

    // ends of the code range
    channel("+128 mV", 128000);  calibrate(0, 18, 1);
    channel("+200 mV", 200000);  calibrate(0, 18);
    channel("-130 mV", -130000); calibrate(31, 17);
    channel("-200 mV", -200000); calibrate(31, 17);
    channel("+120 mV at 1.62 V", 120000, 1620);  calibrate();
    channel("-120 mV at 1.62 V", -120000, 1620); calibrate();
    channel("+100 mV at 1.98 V", 100000, 1980);  calibrate(-1, -1, 1);

    // decision threshold errors
    channel("0 mV, threshold -20 mV", 0);      decision_os_uv = -20000; calibrate(23, 24);
    channel("+50 mV, threshold -20 mV", 50000); decision_os_uv = -20000; calibrate(23, 24);
    channel("+37 mV, threshold -9 mV", 37000); decision_os_uv = -9000;  calibrate(23, 24);
    channel("+37 mV, threshold -5 mV", 37000); decision_os_uv = -5000;  calibrate();
    channel("-37 mV, threshold +5 mV", -37000); decision_os_uv = 5000;  calibrate(20, 6);
    channel("0 mV, threshold +20 mV", 0);       decision_os_uv = 20000; calibrate(16, 2);
    channel("+37 mV, threshold +20 mV", 37000); decision_os_uv = 20000; calibrate(16, 2);

    // sign comparator offset
    channel("+3 mV, sign offset +6 mV", 3000);     sign_os_uv = 6000;   calibrate();
    channel("-3 mV, sign offset -6 mV", -3000);    sign_os_uv = -6000;  calibrate();
    channel("+37 mV, sign offset -10 mV", 37000);  sign_os_uv = -10000; calibrate();
    channel("-37 mV, sign offset +10 mV", -37000); sign_os_uv = 10000;  calibrate();

    // DAC INL: a 0.5 LSB bow, a step of 1.5 LSB at tap 20, and one bad tap that makes the
    // 24th decision also the second reversal
    channel("+37 mV, INL bow 0.5 LSB", 37000);
    for (int c = 0; c < 32; c++) inl_uv[c] = 4000 - (c - 16) * (c - 16) * 4000 / 256;
    calibrate(-1, -1, 1);
    channel("-37 mV, INL -1.5 LSB at tap 20", -37000);
    inl_uv[20] = -12000;
    calibrate();
    channel("-130 mV, threshold -20 mV, INL -21 mV at tap 23", -130000);
    decision_os_uv = -20000;
    inl_uv[23] = -21000;
    calibrate(24, 24);

    // noise on both comparators, fixed seeds
    for (int seed = 1; seed <= 3; seed++) begin
      channel($sformatf("+37 mV, noise 2 mV rms, seed %0d", seed), 37000);  noise(2000, seed); calibrate();
      channel($sformatf("-100 mV, noise 2 mV rms, seed %0d", seed), -100000); noise(2000, seed); calibrate();
      channel($sformatf("0 mV, noise 10 mV rms, seed %0d", seed), 0);       noise(10000, seed); calibrate();
    end

    // start raised again during a calibration, and held high after it
    channel("+37 mV, start low in frame 2, high in frame 4", 37000);
    reference();
    raise_start();
    @(posedge clk) #10;
    follow(-1, 0, 2, 4);
    stays_done();
    report(11, 7);

    // start low at the end: a second rise starts again, back to back
    channel("-37 mV, start low in frame 3", -37000);
    reference();
    raise_start();
    @(posedge clk) #10;
    follow(-1, 0, 3);
    report(21, 7);
    channel("+100 mV, started at once after it", 100000);
    reference();
    @(posedge clk) #10 start = 1'b1;
    @(posedge clk) #10;
    follow();
    stays_done();
    report(3, 15);

    // start for one clock only
    channel("-100 mV, start for one clock", -100000);
    reference();
    raise_start();
    @(posedge clk) #10 start = 1'b0;
    follow();
    report(28, 16);

    // resets in every half-phase of a frame, and a fresh calibration after each
    for (int j = 0; j < 8; j++) begin
      channel($sformatf("+37 mV, reset in frame %0d half %0d", 2 + j % 3, j), 37000);
      reset_in_frame(2 + j % 3, j, 230);
    end
    channel("-100 mV, short reset in the sign frame", -100000);
    reset_in_frame(0, 5, 2);
    channel("+100 mV, reset in the last frame", 100000);
    reference();
    reset_in_frame(ref_decisions, 6, 230);

    // reset while done, then start low through the reset and raised after it
    channel("-37 mV, reset while done", -37000);
    rst_n = 1'b0;
    start = 1'b0;
    #1 expect_reset("reset while done");
    #300 rst_n = 1'b1;
    repeat (4) next_half();
    expect_reset("idle after the reset, start low");
    calibrate(21, 7);

    $display("%0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench is a failure, never a zero
  initial begin
    #10ms;
    $display("FAIL: the bench ran out of time");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
