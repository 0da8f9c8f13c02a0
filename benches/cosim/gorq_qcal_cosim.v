// Co-simulation shell of gorq_qcal for ngspice's d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module gorq_qcal_cosim #(
    parameter int SEARCH_A    = 1,   // 0: A's trials are answered here, at a fast clock
    parameter int THRESHOLD_A = 64   // lowest code at which those answers ring
) (
    input  logic [3:0]  din,   // clk rst_n start cmp
    output logic [21:0] dout   // cal vdet quencha quenchb kicka kickb qa qb busy done fail searching_b
);

  logic       clk, rst_n, start, cmp;
  logic       cal, vdet, quencha, quenchb, kicka, kickb, busy, done, fail;
  logic [5:0] qa, qb;
  logic       logic_clk, answered, fast_clk, fast_cmp;
  logic [1:0] phase;

  assign {clk, rst_n, start, cmp} = din;

  // FAST CLOCK
  // Without A's search on transistors the logic runs it against a ring of its own at a
  // 40 ps clock made here, which SPICE never sees, then meets the transistors from B's
  // first quench on. The whole search of A takes about 80 ns of the run.
  initial begin
    fast_clk = 1'b0;
    if (SEARCH_A == 0) begin
      @(posedge start);
      repeat (2 * 2100) #0.02 fast_clk = ~fast_clk;
    end
  end

  assign answered  = (SEARCH_A == 0) && !u_qcal.on_b;
  assign logic_clk = answered ? fast_clk : clk;
  assign fast_cmp  = (qa >= 6'(THRESHOLD_A)) ? phase[1] : 1'b0;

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
  // While A's search is answered here the circuit sees calibration with both resonators
  // quenched and no kick.
  assign dout = answered
      ? {rst_n, rst_n, rst_n, rst_n, 1'b0, 1'b0, 6'd0, 6'd0, rst_n, 1'b0, 1'b0, 1'b0}
      : {cal, vdet, quencha, quenchb, kicka, kickb, qa, qb, busy, done, fail, u_qcal.on_b};

endmodule
