// Co-simulation shell of gorq_qcal for ngspice's d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module gorq_qcal_cosim #(
    parameter int TRIALS      = 16383,     // trials on transistors, bit k for trial k (A 0 to 6, B 7 to 13)
    parameter int THRESHOLD_A = 64,        // lowest code at which an answered trial of A rings
    parameter int THRESHOLD_B = 64
) (
    input  logic [3:0]  din,   // clk rst_n start cmp
    output logic [22:0] dout   // cal vdet quencha quenchb kicka kickb qa qb busy done fail on_transistors rang
);

  logic       clk, rst_n, start, cmp;
  logic       cal, vdet, quencha, quenchb, kicka, kickb, busy, done, fail;
  logic [5:0] qa, qb;
  logic       logic_clk, answered, fast_clk, fast_cmp, quenching, quenching_before;
  logic [1:0] phase;
  logic [4:0] trial;   // trials begun, so trial - 1 is under way
  logic       rang;    // the logic's decision on the last trial

  assign {clk, rst_n, start, cmp} = din;

  // FAST CLOCK
  // A trial that is not run on transistors is answered here from the sweep's threshold
  // at a 40 ps clock that SPICE never sees; the circuit meanwhile sits in calibration with
  // both resonators quenched. A job is then a few trials long, which keeps it within hours.
  initial fast_clk = 1'b0;
  always #0.02 fast_clk = ~fast_clk;

  assign quenching = u_qcal.phase == 2'd1;   // QUENCHING in gorq_qcal's phase encoding

  always_ff @(posedge logic_clk or negedge rst_n)
    if (!rst_n) begin
      trial            <= '0;
      quenching_before <= 1'b0;
    end else begin
      quenching_before <= quenching;
      if (quenching && !quenching_before) trial <= trial + 5'd1;
    end

  always_ff @(posedge logic_clk or negedge rst_n)
    if (!rst_n) rang <= 1'b0;
    else if (u_qcal.phase == 2'd3 && u_qcal.phase_d != 2'd3) rang <= u_qcal.ringing;

  // The trial about to begin decides the clock before its first quench cycle.
  logic [4:0] current;
  assign current   = (u_qcal.phase == 2'd0) ? 5'd0
                   : (quenching && !quenching_before) ? trial : trial - 5'd1;
  assign answered  = busy && !TRIALS[current];
  assign logic_clk = answered ? fast_clk : clk;
  assign fast_cmp  = (u_qcal.on_b ? qb >= 6'(THRESHOLD_B) : qa >= 6'(THRESHOLD_A)) ? phase[1] : 1'b0;

  always_ff @(posedge fast_clk or negedge rst_n)
    if (!rst_n) phase <= 2'd0;
    else        phase <= phase + 2'd1;

  gorq_qcal u_qcal (
      .clk    (logic_clk),
      .rst_n  (rst_n),
      .start  (start),
      .cmp    (answered ? fast_cmp : cmp),
      .cal    (cal),
      .vdet   (vdet),
      .quencha(quencha),
      .quenchb(quenchb),
      .kicka  (kicka),
      .kickb  (kickb),
      .qa     (qa),
      .qb     (qb),
      .busy   (busy),
      .done   (done),
      .fail   (fail)
  );

  // OUTPUTS
  assign dout = answered
      ? {rst_n, rst_n, rst_n, rst_n, 1'b0, 1'b0, qa, qb, busy, done, fail, 1'b0, rang}
      : {cal, vdet, quencha, quenchb, kicka, kickb, qa, qb, busy, done, fail, busy, rang};

endmodule
