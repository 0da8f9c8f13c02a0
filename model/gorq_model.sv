// Timed real-number model of the gorq modulator core between its pins.
`timescale 1ns / 1fs

module gorq_model
  import gorq_model_pkg::*;
(
  input  real        vin,       // differential input at the pins, V
  input  logic       clk,
  input  logic       cal,
  input  logic       vdet,
  input  logic       quencha,
  input  logic       quenchb,
  input  logic       kicka,
  input  logic       kickb,
  input  logic [5:0] qa,
  input  logic [5:0] qb,
  output logic       out,
  output real        out_a,     // A's output as the sum and B see it, differential
  output real        out_b,
  output real        sum        // comparator input at the last clock edge
);

  // SIGNS
  // The file's currents carry the circuit's signs: DAC1 leaves vgap when out = 1, DAC0
  // and V_det enter sump when out = 1 and vdet = 1, the low-frequency path enters sump
  // when its four taps are 1, and the kicks enter vgap and vgbp.

  // CONFIGURATION
  params_t         p;
  network_t        network_a;
  network_t        network_b;
  real             level;            // output limit, V differential
  real             r_leg_a;
  real             r_leg_b;
  real             r_sum_a;
  real             r_sum_b;
  real             r_thevenin;
  real             offset_v;         // comparator and opamp offsets at the sum
  real             step_ns;
  real             cmp_delay_ns;
  real             clk_q_ns;
  real             dac_after_out_ns;
  real             noise_sigma_v;
  longint unsigned noise_state;
  bit              ready = 0;

  // STATE
  resonator_t      res_a;
  resonator_t      res_b;
  real             t_last = 0.0;     // ns
  real             held_vin = 0.0;
  real             held_noise = 0.0;
  logic            held_cal = 0;
  logic            held_quencha = 0;
  logic            held_quenchb = 0;
  logic            held_kicka = 0;
  logic            held_kickb = 0;
  logic            held_bit = 0;
  logic            dac_bit = 0;      // out as DAC1 and DAC0 switch it
  logic [2:0]      taps = 0;         // out delayed one to three cycles by the tap flops
  logic [2:0]      tap_bits = 0;     // the taps as their current cells switch them
  logic            latch = 0;        // SR latch after the StrongARM
  logic            tick = 0;

  // SETUP
  initial begin
    string path;
    int    seed = 1;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "gorq_model: +params=FILE is required");
    void'($value$plusargs("seed=%d", seed));
    offset_v = 0.0;
    void'($value$plusargs("offset_v=%f", offset_v));
    p = read_params(path);

    r_leg_a = input_leg_ohm(p);
    r_leg_b = r_leg_a + p.leg_b_units * p.r_unit_ohm;   // B's leg: A's and its own units
    r_sum_a = p.sum_a_units * p.r_unit_ohm;
    r_sum_b = p.sum_b_units * p.r_unit_ohm;
    r_thevenin = 1.0 / (1.0 / r_sum_a + 1.0 / r_sum_b);
    level = limit_level(p.swing_v);

    network_a.r_unit = p.r_unit_ohm;
    network_a.r_leg = r_leg_a;
    network_a.gain = $pow(10.0, p.opamp_gain_db / 20.0);
    network_a.w_unity = 2.0 * PI * p.opamp_gbw_hz;
    network_b = network_a;
    network_b.r_leg = r_leg_b;
    res_a = '{default: 0.0};
    res_b = '{default: 0.0};
    res_a.tau = network_tau(network_a, p.res_cal_a[0].q, p.res_cal_a[0].f0_hz);
    res_b.tau = network_tau(network_b, p.res_cal_b[0].q, p.res_cal_b[0].f0_hz);
    res_a.smoothing = 8.0 / p.fs_hz;
    res_b.smoothing = 8.0 / p.fs_hz;
    hold_inputs();
    held_cal = cal;
    set_poles();

    step_ns = 1.0e9 / p.fs_hz / SUBSTEPS;
    cmp_delay_ns = p.cmp_delay_s * 1.0e9;
    clk_q_ns = p.flop_clk_q_s * 1.0e9;
    dac_after_out_ns = (p.dac1_delay_s - p.flop_clk_q_s) * 1.0e9;

    // Thermal noise is an estimate from .noise (ngspice has no periodic noise analysis):
    // the density at 20 MHz is taken as white over the model's own bandwidth. Each
    // sample is held for one step, so its variance is e^2 / (2 h), raised by the hold's
    // sinc at fs/4 to give e at the band.
    noise_sigma_v = p.noise_total_v_rthz * $sqrt(0.5 / (step_ns * 1.0e-9))
                    / sinc(0.25 * p.fs_hz * step_ns * 1.0e-9);
    noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int i = 0; i < 8; i++) noise_state = next_random(noise_state);
    ready = 1;
  end

  function automatic real sinc(real x);
    return $sin(PI * x) / (PI * x);
  endfunction

  // POLES
  // Calibration reads res_cal_*, conversion res_conv_*; Q_open is code 0 of the
  // calibration table, with the bank off.
  function automatic void set_poles();
    pole_t pole_a;
    pole_t pole_b;
    if (held_cal) begin
      pole_a = p.res_cal_a[qa];
      pole_b = p.res_cal_b[qb];
    end else begin
      pole_a = conversion_pole(p.res_conv_a, p.res_cal_a, qa);
      pole_b = conversion_pole(p.res_conv_b, p.res_cal_b, qb);
    end
    res_a = set_pole(res_a, network_a, pole_a.q, pole_a.f0_hz, p.res_cal_a[0].q, p.fs_hz / 4.0);
    res_b = set_pole(res_b, network_b, pole_b.q, pole_b.f0_hz, p.res_cal_b[0].q, p.fs_hz / 4.0);
  endfunction

  // OUTPUTS AS THE LOOP SEES THEM
  // A carries its whole path's third-order term, held where the cubic turns over, then
  // both outputs stop at the limit.
  function automatic real seen_a(real x);
    real turn;
    if (p.res_a3_per_v2 < 0.0) begin
      turn = $sqrt(-1.0 / (3.0 * p.res_a3_per_v2));
      if (x > turn) x = turn;
      if (x < -turn) x = -turn;
    end
    return clip(x + p.res_a3_per_v2 * x * x * x);
  endfunction

  function automatic real clip(real x);
    if (x > level) return level;
    if (x < -level) return -level;
    return x;
  endfunction

  // REST
  // A transistor deck starts from its DC operating point, and the chip from the state that
  // calibration leaves: out low and both resonators settled under DAC1's held current.
  // The testbench starts its conversion runs here, after setting the codes. Started empty
  // instead, the loop rings from DAC1's first step and misses the latch at DC that a rest
  // start falls into (design notes, model and dynamic range).
  task automatic start_at_rest();
    real u_dac = p.dac1_current_a * p.dac1_fs4_ratio;   // out low: DAC1 into vgap
    settle();
    set_poles();
    res_a = rest(res_a, (1.0 - p.dac1_xp_share) * u_dac, p.dac1_xp_share * u_dac);
    res_b = rest(res_b, seen_a(res_a.x1) / (2.0 * r_leg_b), 0.0);
    out_a = seen_a(res_a.x1);
    out_b = clip(res_b.x1);
  endtask

  // SOLVER
  // Every input of the resonators is held between events, so each step is exact for
  // its own resonator. B is driven by A's output averaged over the same step. DAC1 is
  // read from its held copy too: read live, a switch between two steps acted from the
  // earlier step, up to 0.78 ns before the DAC's own delay.
  function automatic void settle();
    real h = ($realtime - t_last) * 1.0e-9;
    real sign = held_bit ? 1.0 : -1.0;
    real u_a;
    real u_dac;
    real u_b;

    if (h <= 0.0) return;
    u_a = ((held_cal ? 0.0 : held_vin) + held_noise) / (2.0 * r_leg_a);
    u_dac = held_cal ? 0.0 : -sign * p.dac1_current_a * p.dac1_fs4_ratio;
    u_a = u_a + (1.0 - p.dac1_xp_share) * u_dac;
    if (held_kicka) u_a = u_a + p.kick_a_current_a;
    if (held_quencha) res_a = quench(res_a, h);
    else res_a = advance(res_a, h, u_a, p.dac1_xp_share * u_dac, level);

    u_b = seen_a(res_a.average) / (2.0 * r_leg_b);
    if (held_kickb) u_b = u_b + p.kick_b_current_a;
    if (held_quenchb) res_b = quench(res_b, h);
    else res_b = advance(res_b, h, u_b, 0.0, level);

    out_a = seen_a(res_a.x1);
    out_b = clip(res_b.x1);
    t_last = $realtime;
  endfunction

  always @(tick) begin
    real radius;
    settle();
    noise_state = next_random(noise_state);
    radius = $sqrt(-2.0 * $ln(uniform(noise_state)));
    noise_state = next_random(noise_state);
    held_noise = noise_sigma_v * radius * $cos(2.0 * PI * uniform(noise_state));
  end

  function automatic void hold_inputs();
    held_vin = vin;
    held_quencha = quencha;
    held_quenchb = quenchb;
    held_kicka = kicka;
    held_kickb = kickb;
    held_bit = dac_bit;
  endfunction

  always @(vin, quencha, quenchb, kicka, kickb, dac_bit) begin
    if (ready) begin
      settle();
      hold_inputs();
    end
  end

  always @(cal, qa, qb) begin
    if (ready) begin
      settle();
      held_cal = cal;
      set_poles();
    end
  end

  initial begin
    wait (ready);
    forever begin
      #(step_ns);
      tick = ~tick;
    end
  end

  // SUMMING NODE AND COMPARATOR
  // A through 3 units, B crossed through 4. DAC0 follows the flop in conversion; in
  // calibration it is static at the V_det current with vdet choosing its sign. The
  // low-frequency path is the mean of out and its three delayed taps,
  // (1 + z^-1)(1 + z^-2) / 4, and is held at zero in calibration.
  function automatic real sum_node();
    real dac0;
    real lowpass = 0.0;
    if (cal) dac0 = (vdet ? 1.0 : -1.0) * p.vdet_current_a;
    else begin
      dac0 = (dac_bit ? 1.0 : -1.0) * p.dac0_current_a;
      lowpass = (real'($countones({dac_bit, tap_bits})) - 2.0) / 2.0 * p.lfdac_current_a;
    end
    return (out_a / r_sum_a - out_b / r_sum_b) * r_thevenin
           + 2.0 * (dac0 + lowpass) * r_thevenin + offset_v;
  endfunction

  always @(posedge clk) begin
    if (ready) begin
      settle();
      sum = sum_node();
      latch <= #(cmp_delay_ns) sum > 0.0;
    end
  end

  // RETIMING FLOP, TAP FLOPS AND DAC SWITCHING
  always @(posedge clk) out <= #(clk_q_ns) latch;

  always @(posedge clk) taps <= #(clk_q_ns) {taps[1:0], out};

  always @(out) dac_bit <= #(dac_after_out_ns) out;

  always @(taps) tap_bits <= #(dac_after_out_ns) taps;

endmodule
