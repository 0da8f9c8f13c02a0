// Testbench of the gorq real-number model: tone records, the converts stimulus, the calibration search and single rings.
`timescale 1ns / 1fs

module gorq_model_tb;
  import gorq_model_pkg::*;

  localparam int WARM_UP = 512;          // cycles before a tone record
  localparam real SOURCE_OHM = 50.0;     // converts bench source, per side

  // PLUSARGS
  params_t     p;
  string       params_path;
  string       mode = "tone";
  string       bits_path = "";
  string       which = "a";
  real         level_dbfs = -6.0;
  int          cycles = -1;
  int          tone_bin = 5;
  int          code = -1;

  // STIMULUS AND PINS
  real         period_ns;
  real         step_ns;
  real         vin = 0.0;
  real         amplitude = 0.0;          // differential at the pins
  real         frequency = 0.0;
  real         phase = 0.0;              // radians, of a sine
  real         start_ns = 0.0;           // tone starts with the clock's first edge
  logic        clk = 0;
  logic        cal = 0;
  logic        vdet = 0;
  logic        quencha = 0;
  logic        quenchb = 0;
  logic        kicka = 0;
  logic        kickb = 0;
  logic [5:0]  qa = 0;
  logic [5:0]  qb = 0;
  logic        out;
  real         out_a;
  real         out_b;
  real         sum;

  // CALIBRATION LOGIC
  // In calibration runs gorq_qcal drives the control pins and watches the flop's output.
  logic        rst_n = 0;
  logic        start = 0;
  logic        searching = 0;
  logic        search_cal;
  logic        search_vdet;
  logic        search_quencha;
  logic        search_quenchb;
  logic        search_kicka;
  logic        search_kickb;
  logic [5:0]  search_qa;
  logic [5:0]  search_qb;
  logic        busy;
  logic        done;
  logic        fail;

  gorq_qcal search (
    .clk, .rst_n, .start, .cmp(out), .cal(search_cal), .vdet(search_vdet),
    .quencha(search_quencha), .quenchb(search_quenchb), .kicka(search_kicka),
    .kickb(search_kickb), .qa(search_qa), .qb(search_qb), .busy, .done, .fail
  );

  gorq_model dut (
    .vin, .clk,
    .cal(searching ? search_cal : cal),
    .vdet(searching ? search_vdet : vdet),
    .quencha(searching ? search_quencha : quencha),
    .quenchb(searching ? search_quenchb : quenchb),
    .kicka(searching ? search_kicka : kicka),
    .kickb(searching ? search_kickb : kickb),
    .qa(searching ? search_qa : qa),
    .qb(searching ? search_qb : qb),
    .out, .out_a, .out_b, .sum
  );

  // RECORD
  int          edges = 0;
  int          decisions = 0;
  int          first = 0;                // first decision kept
  int          kept = 0;                 // decisions wanted
  bit          bits[$];
  real         pins[$];
  real         peak_a = 0.0;
  real         peak_b = 0.0;
  bit          running = 0;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "gorq_model_tb: +params=FILE is required");
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("level_dbfs=%f", level_dbfs));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("bits=%s", bits_path));
    void'($value$plusargs("tone_bin=%d", tone_bin));
    void'($value$plusargs("resonator=%s", which));
    void'($value$plusargs("code=%d", code));
    wait (dut.ready);
    p = dut.p;
    period_ns = 1.0e9 / p.fs_hz;
    step_ns = period_ns / SUBSTEPS;

    case (mode)
      "tone":     run_tone();
      "converts": run_converts();
      "ring":     run_ring();
      "cal":      run_calibration();
      default:    $fatal(1, "gorq_model_tb: unknown mode '%s'", mode);
    endcase
    $finish;
  end

  // CLOCK
  // Rising at half a period + k periods, as in the converts bench.
  initial begin
    wait (running);
    #(period_ns / 2.0);
    forever begin
      clk = 1;
      #(period_ns / 2.0);
      clk = 0;
      #(period_ns / 2.0);
    end
  end

  // INPUT
  // Each step's value is the tone at the middle of the step, which the model holds
  // over that step, so the held input has no half-step lag.
  initial begin
    real t;
    wait (running);
    forever begin
      t = $realtime + step_ns / 2.0;
      vin = amplitude * $sin(2.0 * PI * frequency * (t - start_ns) * 1.0e-9 + phase);
      #(step_ns);
    end
  end

  // Decision k is taken at edge k and read half a period after edge k + 1.
  always @(posedge clk) begin
    edges++;
    if (edges - 1 >= first && edges - 1 < first + kept) pins.push_back(vin_at_edge());
  end

  always @(negedge clk) begin
    if (edges >= 2) begin
      if (decisions >= first && decisions < first + kept) begin
        bits.push_back(out);
        if (out_a > peak_a || -out_a > peak_a) peak_a = out_a > 0.0 ? out_a : -out_a;
        if (out_b > peak_b || -out_b > peak_b) peak_b = out_b > 0.0 ? out_b : -out_b;
      end
      decisions++;
    end
  end

  function automatic real vin_at_edge();
    return amplitude * $sin(2.0 * PI * frequency * ($realtime - start_ns) * 1.0e-9 + phase);
  endfunction

  task automatic collect(int count);
    kept = count;
    wait (bits.size() == count);
  endtask

  // TONE
  // A record of N cycles (2^16 unless +cycles) after a warm-up, the tone tone_bin bins
  // above fs/4 so that it completes whole periods in the record.
  task automatic run_tone();
    if (cycles < 0) cycles = 65536;
    if (cycles < 64) $fatal(1, "gorq_model_tb: +cycles=%0d is too short for a tone record", cycles);
    frequency = p.fs_hz * (0.25 + real'(tone_bin) / real'(cycles));
    amplitude = FULL_SCALE_V * $pow(10.0, level_dbfs / 20.0);
    qa = 6'(p.code_a);
    qb = 6'(p.code_b);
    #0 dut.start_at_rest();
    first = WARM_UP;
    running = 1;
    collect(cycles);
    write_bits();
    report_int("cycles", cycles);
    report("tone_hz", frequency);
    report("peak_a_v", peak_a);
    report("peak_b_v", peak_b);
  endtask

  // CONVERTS
  // The transistor bench's stimulus: a phase-locked fs/4 tone at 35 degrees through
  // 50 Ohm a side, +level_dbfs (-6) at the source, 400 cycles, the pins read at the clock
  // edges.
  task automatic run_converts();
    real inphase = 0.0;
    real quadrature = 0.0;
    int  window = 256;
    cycles = 400;
    frequency = p.fs_hz / 4.0;
    phase = 35.0 * PI / 180.0;
    amplitude = FULL_SCALE_V * $pow(10.0, level_dbfs / 20.0) * dut.r_leg_a / (dut.r_leg_a + SOURCE_OHM);
    qa = 6'(p.code_a);
    qb = 6'(p.code_b);
    #0 dut.start_at_rest();
    first = 0;
    running = 1;
    collect(cycles);
    write_bits();
    for (int k = cycles - window; k < cycles; k++) begin
      inphase += pins[k] * ((k % 4 == 0) ? 1.0 : (k % 4 == 2) ? -1.0 : 0.0);
      quadrature += pins[k] * ((k % 4 == 1) ? 1.0 : (k % 4 == 3) ? -1.0 : 0.0);
    end
    report_int("cycles", cycles);
    report("input_dbfs", 20.0 * $log10(2.0 * $sqrt(inphase ** 2 + quadrature ** 2) / window / FULL_SCALE_V));
    report("peak_a_v", peak_a);
    report("peak_b_v", peak_b);
  endtask

  // CALIBRATION
  // Reset, a start pulse, then the whole search against the model with the input
  // shorted. The count runs from start to done and is bounded by +cycles.
  task automatic run_calibration();
    int count = 0;
    if (cycles < 0) cycles = 20000;
    searching = 1;
    running = 1;
    repeat (4) @(posedge clk);
    rst_n <= 1;
    @(posedge clk);
    start <= 1;
    @(posedge clk);
    start <= 0;
    while (!done && count < cycles) begin
      @(posedge clk);
      count++;
    end
    if (!done) $fatal(1, "gorq_model_tb: the search did not finish within %0d cycles", cycles);
    report_int("code_a", search_qa);
    report_int("code_b", search_qb);
    report_int("fail", fail);
    report_int("cycles", count);
  endtask

  // RING
  // One resonator in calibration at a given code, the other quenched, kicked once after
  // the 16-cycle quench. Q comes from the decay of the ring's peaks and f0 from its zero
  // crossings over the second half of the record.
  task automatic run_ring();
    real times[$];
    real peaks[$];
    real crossings[$];
    real previous = 0.0;
    real older = 0.0;
    real x;
    real t;
    real sum_t = 0.0, sum_y = 0.0, sum_tt = 0.0, sum_ty = 0.0;
    real slope;
    real f_ring;
    int  count;

    if (cycles < 0) cycles = 1024;
    if (code < 0 || code >= CODES) $fatal(1, "gorq_model_tb: ring needs +code=0..63");
    if (which != "a" && which != "b") $fatal(1, "gorq_model_tb: +resonator=a or b");
    cal = 1;
    vdet = 1;
    qa = 6'(which == "a" ? code : p.code_a);
    qb = 6'(which == "b" ? code : 0);
    quencha = 1;
    quenchb = 1;
    running = 1;
    repeat (16) @(posedge clk);
    if (which == "a") begin
      quencha = 0;
      kicka = 1;
    end else begin
      quenchb = 0;
      kickb = 1;
    end
    @(posedge clk);
    kicka = 0;
    kickb = 0;

    // Sampled on the model's step grid, half a step off the input updates.
    #(step_ns / 2.0);
    for (int i = 0; i < cycles * SUBSTEPS; i++) begin
      x = (which == "a") ? dut.res_a.x1 : dut.res_b.x1;
      t = $realtime;
      if (i >= 2 && previous > older && previous >= x) begin
        // parabola through the last three samples
        real curvature = older - 2.0 * previous + x;
        real offset = 0.5 * (older - x) / curvature;
        times.push_back(t - step_ns * (1.0 - offset));
        peaks.push_back(previous - 0.25 * (older - x) * offset);
      end
      if (i >= 1 && previous < 0.0 && x >= 0.0) crossings.push_back(t - step_ns * x / (x - previous));
      older = previous;
      previous = x;
      #(step_ns);
    end

    count = 0;
    for (int i = 0; i < crossings.size(); i++)
      if (crossings[i] >= crossings[0] + (crossings[$] - crossings[0]) / 2.0) begin
        if (count == 0) t = crossings[i];
        count++;
      end
    if (count < 3) $fatal(1, "gorq_model_tb: the ring made fewer than 3 crossings in the second half");
    f_ring = (count - 1) / ((crossings[$] - t) * 1.0e-9);

    // log of the peaks against time, skipping the first 8 cycles after the kick
    count = 0;
    for (int i = 0; i < peaks.size(); i++)
      if (times[i] > times[0] + 8.0 * period_ns && peaks[i] > 0.0) begin
        sum_t += times[i] * 1.0e-9;
        sum_y += $ln(peaks[i]);
        sum_tt += (times[i] * 1.0e-9) ** 2;
        sum_ty += times[i] * 1.0e-9 * $ln(peaks[i]);
        count++;
      end
    if (count < 3) $fatal(1, "gorq_model_tb: the ring left fewer than 3 peaks");
    slope = (count * sum_ty - sum_t * sum_y) / (count * sum_tt - sum_t * sum_t);
    report("ring_f0_hz", f_ring);
    report("ring_q", -PI * f_ring / slope);
    report("ring_amplitude_v", peaks[$]);
  endtask

  // OUTPUT
  function automatic void report(string name, real value);
    $display("%s = %.9g", name, value);
  endfunction

  function automatic void report_int(string name, int value);
    $display("%s = %0d", name, value);
  endfunction

  function automatic void write_bits();
    int file;
    if (bits_path == "") return;
    file = $fopen(bits_path, "w");
    if (file == 0) $fatal(1, "gorq_model_tb: cannot write '%s'", bits_path);
    $fdisplay(file, "# gorq real-number model, %s, %s", mode, params_path);
    $fdisplay(file, "# bits %0d", bits.size());
    foreach (bits[k]) $fdisplay(file, "%0d", bits[k]);
    $fclose(file);
  endfunction

endmodule
