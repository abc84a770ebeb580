`timescale 1ns / 1ps

// Every flop of the search logic resets asynchronously, so its outputs are sampled from 1 ns after
// rst_n falls; the first reset comes with the clock stopped and every input unknown.

module logic_reset_tb;

  localparam int TRIALS = 8;

  logic clk, rst_n, start, worse, sgn;
  logic [4:0] code;
  logic [7:0] h;
  logic sgn_b, busy, done, at_limit, sign_frame;

  search dut (.*);

  // output bits as named in the report
  logic [17:0] outputs;
  assign outputs = {code, h, sgn_b, busy, done, at_limit, sign_frame};

  function automatic string bit_name(input int i);
    if (i >= 13) return $sformatf("code[%0d]", i - 13);
    if (i >= 5) return $sformatf("h[%0d]", i - 5);
    case (i)
      4: return "sgn_b";
      3: return "busy";
      2: return "done";
      1: return "at_limit";
      default: return "sign_frame";
    endcase
  endfunction

  logic [17:0] unknown = '0;
  bit sampling = 1'b0;
  int samples = 0;

  // samples fall 2 ns off the 5 ns grid, never on a clock edge
  initial begin
    #2;
    forever begin
      if (sampling) begin
        samples++;
        for (int i = 0; i < 18; i++)
          if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
            unknown[i] = 1'b1;
            $display("unknown: %s is %b at %0t ns (rst_n %b)", bit_name(i), outputs[i], $realtime, rst_n);
          end
      end
      #5;
    end
  end

  bit running = 1'b0;
  int seed = 7;

  always begin
    wait (running);
    #50 clk = ~clk;
  end

  // random decisions, new at each falling edge; start mostly high with a drop now and then
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      worse <= $random(seed);
      sgn   <= $random(seed);
      start <= ($random(seed) & 15) != 0;
    end
  end

  // unknown or random inputs while rst_n is low
  task automatic scramble(input int ns);
    repeat (ns / 10) begin
      case ($unsigned($random(seed)) % 3)
        0: {start, worse, sgn} = 3'bxxx;
        1: {start, worse, sgn} = $random(seed);
        default: {start, worse, sgn} = {1'bx, 1'b1, 1'bz};
      endcase
      #10;
    end
  endtask

  int calibrations = 0;
  always @(posedge done) calibrations++;

  initial begin
    real asserted, released;
    int finished;

    $timeformat(-9, 1, "", 0);

    // power-up: everything unknown, then rst_n low with the clock stopped
    #20 rst_n = 1'b0;
    asserted = $realtime;
    #1 sampling = 1'b1;
    scramble(280);
    clk = 1'b0;
    running = 1'b1;

    for (int trial = 1; trial <= TRIALS; trial++) begin
      if (trial > 1) begin
        #($unsigned($random(seed)) % 2000 + 3);
        rst_n = 1'b0;
        asserted = $realtime;
      end
      scramble(600 + 10 * ($unsigned($random(seed)) % 60));

      // release between edges, with known inputs
      {start, worse, sgn} = $random(seed);
      @(clk);
      #(10 + $unsigned($random(seed)) % 30);
      rst_n = 1'b1;
      released = $realtime;

      finished = calibrations;
      #20us;
      $display("trial %0d: rst_n low from %0t to %0t ns, %0d calibrations after it, %0d output bits unknown so far",
               trial, asserted, released, calibrations - finished, $countones(unknown));
    end

    $display("%0d samples of 18 output bits", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
