`timescale 1ns / 1ps

module logic_reset;
  localparam real PERIOD_NS = 12.5;
  localparam int  IDLE_CYCLES = 64;
  localparam int  LONGEST = 12000;         // both searches take 9,454 cycles
  localparam int  THRESHOLD_A = 30;
  localparam int  THRESHOLD_B = 41;

  logic       clk, rst_n, start, cmp;
  logic       cal, vdet, quencha, quenchb, kicka, kickb, busy, done, fail;
  logic [5:0] qa, qb;

  gorq_qcal dut (.*);

  // UNKNOWN OUTPUT BITS
  // Every output bit is sampled mid-cycle while the count runs, and each X or Z adds one.
  logic [20:0] outputs;
  int          unknown = 0;
  int          samples = 0;
  bit          counting = 0;

  assign outputs = {cal, vdet, quencha, quenchb, kicka, kickb, qa, qb, busy, done, fail};

  always #(PERIOD_NS / 4) if (counting) begin
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    samples++;
  end

  // RINGING RESONATORS
  // A kick at or above a resonator's threshold code starts fs/4 toggling (1,1,0,0) that
  // lasts until the next quench; below it the comparator stays low.
  logic ring_a, ring_b;
  int   phase;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ring_a <= 1'b0;
      ring_b <= 1'b0;
      phase  <= 0;
    end else begin
      if (quencha) ring_a <= 1'b0;
      else if (kicka) ring_a <= qa >= THRESHOLD_A;
      if (quenchb) ring_b <= 1'b0;
      else if (kickb) ring_b <= qb >= THRESHOLD_B;
      phase <= (phase + 1) % 4;
    end

  bit stimulus = 0;

  always @(posedge clk) if (stimulus) cmp <= (ring_a || ring_b) && phase < 2;

  task automatic calibrate(output int cycles);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    cycles = 0;
    while (!done && cycles < LONGEST) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic reset_with_unknown_inputs();
    rst_n = 1'b0;
    {clk, start, cmp} = 3'bxxx;
    stimulus = 0;
    #(4 * PERIOD_NS);
  endtask

  task automatic release_reset();
    clk = 1'b0;
    start = 1'b0;
    #(PERIOD_NS / 3) rst_n = 1'b1;
  endtask

  always #(PERIOD_NS / 2) if (clk !== 1'bx) clk = ~clk;

  int cycles, code_a, code_b;
  bit finished;

  initial begin
    rst_n = 1'b0;
    #1 counting = 1;

    // RESET, THEN IDLE WITH THE COMPARATOR UNKNOWN
    reset_with_unknown_inputs();
    release_reset();
    repeat (IDLE_CYCLES) @(posedge clk);

    // FULL CALIBRATION
    stimulus = 1;
    repeat (8) @(posedge clk);
    calibrate(cycles);
    finished = done === 1'b1 && busy === 1'b0 && fail === 1'b0;
    code_a = qa;
    code_b = qb;
    repeat (IDLE_CYCLES) @(posedge clk);

    // RESET IN THE MIDDLE OF A SEARCH
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (2500) @(posedge clk);
    reset_with_unknown_inputs();
    release_reset();
    repeat (IDLE_CYCLES) @(posedge clk);
    counting = 0;

    $display("calibration_cycles = %0d", cycles);
    $display("calibration_done = %0d", finished);
    $display("code_a = %0d", code_a);
    $display("code_b = %0d", code_b);
    $display("idle_after_reset = %0d", outputs === 21'd0);
    $display("output_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
