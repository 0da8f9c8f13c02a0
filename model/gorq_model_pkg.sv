// Parameter file, complex arithmetic and resonator algebra of gorq's real-number model.
`timescale 1ns / 1fs

package gorq_model_pkg;

  localparam int  CODES = 64;
  localparam int  SUBSTEPS = 16;          // model steps a clock cycle
  localparam real PI = 3.14159265358979323846;
  localparam real FULL_SCALE_V = 0.5;     // differential peak of a 0 dBFS sine
  localparam real NRZ_FS4 = 0.9003163161571061;  // sinc(1/4)

  // PARAMETER FILE

  typedef struct {
    real q;
    real f0_hz;
    bit  given;
  } pole_t;

  typedef struct {
    real   fs_hz;
    real   vdd_v;
    real   r_unit_ohm;
    int    trim_code;
    int    full_scale_code;
    int    threshold_a;
    int    threshold_b;
    int    code_a;
    int    code_b;
    pole_t res_cal_a[CODES];
    pole_t res_cal_b[CODES];
    pole_t res_conv_a[CODES];
    pole_t res_conv_b[CODES];
    real   opamp_gain_db;
    real   opamp_gbw_hz;
    real   res_a3_per_v2;
    real   swing_v;
    real   cmp_delay_s;
    real   flop_clk_q_s;
    real   dac1_current_a;
    real   dac1_fs4_ratio;
    real   dac1_delay_s;
    real   dac0_current_a;
    real   lfdac_current_a;
    real   dac1_xp_share;
    real   sum_a_units;
    real   sum_b_units;
    real   leg_b_units;
    real   vdet_current_a;
    real   kick_a_current_a;
    real   kick_b_current_a;
    real   noise_input_v_rthz;
    real   noise_network_v_rthz;
    real   noise_opamp_v_rthz;
    real   noise_dac_v_rthz;
    real   noise_total_v_rthz;
  } params_t;

  real read_values[string];   // scalar items of the file being read

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Plain decimal or exponent notation only: nan, inf and trailing text are refused.
  function automatic bit is_number(string text);
    /*verilator no_inline_task*/
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(string text);
    /*verilator no_inline_task*/
    int i = 0;
    if (i < text.len() && text[i] == "-") i++;
    if (i == text.len()) return 0;
    for (; i < text.len(); i++) if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic real parse_real(string text, string where);
    /*verilator no_inline_task*/
    if (!is_number(text)) $fatal(1, "%s: unreadable number '%s'", where, text);
    return text.atoreal();
  endfunction

  function automatic int parse_int(string text, string where);
    /*verilator no_inline_task*/
    if (!is_integer(text)) $fatal(1, "%s: unreadable integer '%s'", where, text);
    return text.atoi();
  endfunction

  // Words of a line up to a '#'
  function automatic void split_words(string line, ref string words[$]);
    /*verilator no_inline_task*/
    string word = "";
    words.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (is_space(line[i])) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic bit is_table(string key);
    return key inside {"res_cal_a", "res_cal_b", "res_conv_a", "res_conv_b"};
  endfunction

  function automatic bit is_count(string key);
    return key inside {"trim_code", "full_scale_code", "threshold_a", "threshold_b", "code_a", "code_b"};
  endfunction

  function automatic bit is_scalar(string key);
    return is_count(key) || key inside {
      "fs_hz", "vdd_v", "r_unit_ohm", "opamp_gain_db", "opamp_gbw_hz", "res_a3_per_v2",
      "swing_v", "cmp_delay_s", "flop_clk_q_s", "dac1_current_a", "dac1_fs4_ratio",
      "dac1_delay_s", "dac1_xp_share", "sum_a_units", "sum_b_units", "leg_b_units", "dac0_current_a", "lfdac_current_a", "vdet_current_a", "kick_a_current_a",
      "kick_b_current_a", "noise_input_v_rthz", "noise_network_v_rthz",
      "noise_opamp_v_rthz", "noise_dac_v_rthz", "noise_total_v_rthz"};
  endfunction

  function automatic real scalar(string key, string path);
    if (!read_values.exists(key)) $fatal(1, "%s: missing key %s", path, key);
    return read_values[key];
  endfunction

  function automatic void check_range(string path, string key, real value, real low, real high);
    /*verilator no_inline_task*/
    if (!(value >= low && value <= high))
      $fatal(1, "%s: %s = %g lies outside %g to %g", path, key, value, low, high);
  endfunction

  function automatic void check_table(string path, string key, pole_t rows[CODES], bit whole);
    /*verilator no_inline_task*/
    for (int code = 0; code < CODES; code++) begin
      if (whole && !rows[code].given) $fatal(1, "%s: %s has no line for code %0d", path, key, code);
      if (rows[code].given) begin
        if (!(rows[code].q > 0.5 || rows[code].q < -0.5))
          $fatal(1, "%s: %s code %0d has Q of %g, inside -0.5 to 0.5", path, key, code, rows[code].q);
        check_range(path, key, rows[code].f0_hz, 1.0e6, 1.0e9);
      end
    end
  endfunction

  function automatic params_t read_params(string path);
    params_t      p;
    string        line;
    string        words[$];
    string        key;
    string        where;
    int           file;
    int           number = 0;
    int           code;
    pole_t        pole;
    real          rss;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "params: cannot read '%s'", path);
    read_values.delete();

    while ($fgets(line, file) > 0) begin
      number++;
      where = $sformatf("%s:%0d", path, number);
      split_words(line, words);
      if (words.size() == 0) continue;
      key = words[0];

      if (is_table(key)) begin
        if (words.size() != 4) $fatal(1, "%s: %s takes code, q and f0_hz", where, key);
        code = parse_int(words[1], where);
        if (code < 0 || code >= CODES) $fatal(1, "%s: %s code %0d outside 0 to 63", where, key, code);
        pole.q = parse_real(words[2], where);
        pole.f0_hz = parse_real(words[3], where);
        pole.given = 1;
        case (key)
          "res_cal_a": begin
            if (p.res_cal_a[code].given) $fatal(1, "%s: second %s line for code %0d", where, key, code);
            p.res_cal_a[code] = pole;
          end
          "res_cal_b": begin
            if (p.res_cal_b[code].given) $fatal(1, "%s: second %s line for code %0d", where, key, code);
            p.res_cal_b[code] = pole;
          end
          "res_conv_a": begin
            if (p.res_conv_a[code].given) $fatal(1, "%s: second %s line for code %0d", where, key, code);
            p.res_conv_a[code] = pole;
          end
          default: begin
            if (p.res_conv_b[code].given) $fatal(1, "%s: second %s line for code %0d", where, key, code);
            p.res_conv_b[code] = pole;
          end
        endcase
      end else if (is_scalar(key)) begin
        if (words.size() != 2) $fatal(1, "%s: %s takes one value", where, key);
        if (read_values.exists(key)) $fatal(1, "%s: second line for %s", where, key);
        read_values[key] = is_count(key) ? real'(parse_int(words[1], where)) : parse_real(words[1], where);
      end else begin
        $fatal(1, "%s: unknown key '%s'", where, key);
      end
    end
    $fclose(file);

    p.fs_hz                = scalar("fs_hz", path);
    p.vdd_v                = scalar("vdd_v", path);
    p.r_unit_ohm           = scalar("r_unit_ohm", path);
    p.trim_code            = int'(scalar("trim_code", path));
    p.full_scale_code      = int'(scalar("full_scale_code", path));
    p.threshold_a          = int'(scalar("threshold_a", path));
    p.threshold_b          = int'(scalar("threshold_b", path));
    p.code_a               = int'(scalar("code_a", path));
    p.code_b               = int'(scalar("code_b", path));
    p.opamp_gain_db        = scalar("opamp_gain_db", path);
    p.opamp_gbw_hz         = scalar("opamp_gbw_hz", path);
    p.res_a3_per_v2        = scalar("res_a3_per_v2", path);
    p.swing_v              = scalar("swing_v", path);
    p.cmp_delay_s          = scalar("cmp_delay_s", path);
    p.flop_clk_q_s         = scalar("flop_clk_q_s", path);
    p.dac1_current_a       = scalar("dac1_current_a", path);
    p.dac1_fs4_ratio       = scalar("dac1_fs4_ratio", path);
    p.dac1_delay_s         = scalar("dac1_delay_s", path);
    p.dac0_current_a       = scalar("dac0_current_a", path);
    p.lfdac_current_a      = scalar("lfdac_current_a", path);
    p.dac1_xp_share        = scalar("dac1_xp_share", path);
    p.sum_a_units          = scalar("sum_a_units", path);
    p.sum_b_units          = scalar("sum_b_units", path);
    p.leg_b_units          = scalar("leg_b_units", path);
    p.vdet_current_a       = scalar("vdet_current_a", path);
    p.kick_a_current_a     = scalar("kick_a_current_a", path);
    p.kick_b_current_a     = scalar("kick_b_current_a", path);
    p.noise_input_v_rthz   = scalar("noise_input_v_rthz", path);
    p.noise_network_v_rthz = scalar("noise_network_v_rthz", path);
    p.noise_opamp_v_rthz   = scalar("noise_opamp_v_rthz", path);
    p.noise_dac_v_rthz     = scalar("noise_dac_v_rthz", path);
    p.noise_total_v_rthz   = scalar("noise_total_v_rthz", path);

    // RANGES
    check_range(path, "fs_hz", p.fs_hz, 1.0e6, 1.0e9);
    check_range(path, "vdd_v", p.vdd_v, 1.0, 2.5);
    check_range(path, "r_unit_ohm", p.r_unit_ohm, 100.0, 1.0e5);
    check_range(path, "trim_code", p.trim_code, 0, 127);
    check_range(path, "full_scale_code", p.full_scale_code, 0, 31);
    check_range(path, "threshold_a", p.threshold_a, 0, CODES);
    check_range(path, "threshold_b", p.threshold_b, 0, CODES);
    check_range(path, "code_a", p.code_a, 0, CODES - 1);
    check_range(path, "code_b", p.code_b, 0, CODES - 1);
    check_range(path, "opamp_gain_db", p.opamp_gain_db, 10.0, 120.0);
    check_range(path, "opamp_gbw_hz", p.opamp_gbw_hz, 1.0e7, 1.0e11);
    check_range(path, "res_a3_per_v2", p.res_a3_per_v2, -100.0, 100.0);
    check_range(path, "swing_v", p.swing_v, 0.01, 5.0);
    check_range(path, "cmp_delay_s", p.cmp_delay_s, 0.0, 1.0e-6);
    check_range(path, "flop_clk_q_s", p.flop_clk_q_s, 0.0, 1.0e-6);
    check_range(path, "dac1_current_a", p.dac1_current_a, 1.0e-7, 1.0e-2);
    check_range(path, "dac1_fs4_ratio", p.dac1_fs4_ratio, 0.5, 1.5);
    check_range(path, "dac1_delay_s", p.dac1_delay_s, p.flop_clk_q_s, 1.0e-6);
    check_range(path, "dac0_current_a", p.dac0_current_a, -1.0e-2, 1.0e-2);
    check_range(path, "lfdac_current_a", p.lfdac_current_a, -1.0e-2, 1.0e-2);
    check_range(path, "dac1_xp_share", p.dac1_xp_share, 0.0, 1.0);
    check_range(path, "sum_a_units", p.sum_a_units, 0.5, 20.0);
    check_range(path, "sum_b_units", p.sum_b_units, 0.5, 20.0);
    check_range(path, "leg_b_units", p.leg_b_units, 0.0, 20.0);
    check_range(path, "vdet_current_a", p.vdet_current_a, -1.0e-2, 1.0e-2);
    check_range(path, "kick_a_current_a", p.kick_a_current_a, -1.0e-2, 1.0e-2);
    check_range(path, "kick_b_current_a", p.kick_b_current_a, -1.0e-2, 1.0e-2);
    check_range(path, "noise_input_v_rthz", p.noise_input_v_rthz, 0.0, 1.0e-6);
    check_range(path, "noise_network_v_rthz", p.noise_network_v_rthz, 0.0, 1.0e-6);
    check_range(path, "noise_opamp_v_rthz", p.noise_opamp_v_rthz, 0.0, 1.0e-6);
    check_range(path, "noise_dac_v_rthz", p.noise_dac_v_rthz, 0.0, 1.0e-6);
    check_range(path, "noise_total_v_rthz", p.noise_total_v_rthz, 0.0, 1.0e-6);
    rss = $sqrt(p.noise_input_v_rthz ** 2 + p.noise_network_v_rthz ** 2
                + p.noise_opamp_v_rthz ** 2 + p.noise_dac_v_rthz ** 2);
    if (p.noise_total_v_rthz < 0.99 * rss || p.noise_total_v_rthz > 1.01 * rss)
      $fatal(1, "%s: noise_total_v_rthz = %g is not the root sum of squares %g of its parts",
             path, p.noise_total_v_rthz, rss);

    // TABLES
    check_table(path, "res_cal_a", p.res_cal_a, 1);
    check_table(path, "res_cal_b", p.res_cal_b, 1);
    check_table(path, "res_conv_a", p.res_conv_a, 0);
    check_table(path, "res_conv_b", p.res_conv_b, 0);
    if (!p.res_conv_a[p.code_a].given) $fatal(1, "%s: res_conv_a has no line for code_a %0d", path, p.code_a);
    if (!p.res_conv_b[p.code_b].given) $fatal(1, "%s: res_conv_b has no line for code_b %0d", path, p.code_b);
    return p;
  endfunction

  // Resistance of A's input leg (switch and Rin) from the full-scale trim, which sets
  // DAC1 times the leg to a quarter volt over sinc(1/4) for DAC1 into vg. At the band
  // centre (s tau = j) a current into vg moves A as 1 + j and one into xp as j, so with
  // the share x of DAC1 at xp the leg is |1 + j| / |1 - x + j| times that. The file
  // carries no switch resistance, so this holds to half a trim step (1.6%).
  function automatic real input_leg_ohm(params_t p);
    return $sqrt(2.0 / ((1.0 - p.dac1_xp_share) ** 2 + 1.0))
           * FULL_SCALE_V / 2.0 / NRZ_FS4 / p.dac1_current_a;
  endfunction

  // A conversion code missing from its table takes the nearest given code, moved by
  // the calibration table's difference between the two codes.
  function automatic pole_t conversion_pole(pole_t conversion[CODES], pole_t calibration[CODES], int code);
    /*verilator no_inline_task*/
    pole_t pole;
    int    nearest = -1;
    real   inverse_q;
    if (conversion[code].given) return conversion[code];
    for (int other = 0; other < CODES; other++)
      if (conversion[other].given && (nearest < 0 || (other > code ? other - code : code - other)
                                      < (nearest > code ? nearest - code : code - nearest)))
        nearest = other;
    inverse_q = 1.0 / conversion[nearest].q + 1.0 / calibration[code].q - 1.0 / calibration[nearest].q;
    pole.q = 1.0 / inverse_q;
    pole.f0_hz = conversion[nearest].f0_hz + calibration[code].f0_hz - calibration[nearest].f0_hz;
    pole.given = 1;
    return pole;
  endfunction

  // COMPLEX ARITHMETIC

  typedef struct {
    real re;
    real im;
  } complex_t;

  function automatic complex_t cx(real re, real im);
    complex_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic complex_t cadd(complex_t a, complex_t b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_t csub(complex_t a, complex_t b);
    return cx(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex_t cmul(complex_t a, complex_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_t cdiv(complex_t a, complex_t b);
    real d = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
  endfunction

  function automatic complex_t cscale(real k, complex_t a);
    return cx(k * a.re, k * a.im);
  endfunction

  // RESONATOR NETWORK
  // Per side, with R the unit: Rin to vg, C1 = 2C and R1 = R/2 from vg to the same-side
  // output, R2 = R/4 in series with C2 = 4C from vg to the opposite output, tau = RC.
  // With a finite opamp gain A(s), one side's output is -i / D(s) for a current i into
  // vg, where D(s) = (2/R)(1 + s^2 tau^2)/(1 + s tau) - G + Y(s)/A(s), G the Q bank and
  // Y(s) the sum of the admittances at vg.

  typedef struct {
    real r_unit;         // R
    real r_leg;          // input leg
    real gain;           // opamp DC gain
    real w_unity;        // opamp unity-gain frequency, rad/s
  } network_t;

  function automatic complex_t admittance(network_t n, real tau, complex_t s);
    complex_t st = cscale(tau, s);
    complex_t one = cx(1.0, 0.0);
    return cadd(cadd(cx(1.0 / n.r_leg, 0.0), cscale(2.0 / n.r_unit, cadd(one, st))),
                cdiv(cscale(4.0 / n.r_unit, st), cadd(one, st)));
  endfunction

  function automatic complex_t admittance_slope(network_t n, real tau, complex_t s);
    complex_t zero = cadd(cx(1.0, 0.0), cscale(tau, s));
    return cadd(cx(2.0 * tau / n.r_unit, 0.0), cdiv(cx(4.0 * tau / n.r_unit, 0.0), cmul(zero, zero)));
  endfunction

  function automatic complex_t inverse_gain(network_t n, complex_t s);
    return cadd(cx(1.0 / n.gain, 0.0), cscale(1.0 / n.w_unity, s));
  endfunction

  // Network tau from the code-0 pole. To first order D's zero places the pole at
  // s = (j/tau)(1 + (1 + j) e / 2), e = (R/2)(Y/A + damping), so a damping that gives
  // 1/Q0 raises f0 by 1/(2 Q0), and the opamp's Y/A lowers it by Im e.
  function automatic real network_tau(network_t n, real q0, real f0_hz);
    /*verilator no_inline_task*/
    real      w0 = 2.0 * PI * f0_hz;
    real      tau = 1.0 / w0;
    complex_t s = cx(0.0, w0);
    complex_t e;
    for (int pass = 0; pass < 4; pass++) begin
      e = cscale(n.r_unit / 2.0, cmul(admittance(n, tau, s), inverse_gain(n, s)));
      tau = (1.0 + 0.5 / q0 - e.im) / w0;
    end
    return tau;
  endfunction

  // RESONATOR STATE
  // x1 is the differential output and x2 its quadrature, both in volts:
  //   dx1/dt = -a1 x1 + w x2 + b1 u + bx1 ux,   dx2/dt = -w x1 + (b0 u + bx0 ux) / w,
  // so x1 / u = (b1 s + b0) / (s^2 + a1 s + w^2) for a current u into vgp and -u into vgn,
  // and x1 / ux = (bx1 s + bx0) / (s^2 + a1 s + w^2) for a current ux into xp and -ux into
  // xn, the junctions of C2 and R2, where DAC1 enters A.

  typedef struct {
    real x1;
    real x2;
    real w0;             // pole frequency in use, rad/s
    real inverse_q;      // 1/Q in use
    real inverse_q_open; // 1/Q with the Q bank off (code 0 of the same table)
    real b0;
    real b1;
    real bx0;
    real bx1;
    real tau;
    real smoothing;      // time constant of the ring's amplitude, s
    real energy;         // x1^2 + x2^2 averaged over that time
    real average;        // x1 averaged over the last step
  } resonator_t;

  // Poles from the measured Q and f0, which already hold the opamp's gain and GBW and
  // the Q bank, so the opamp enters here only through the residue. At the pole p the
  // slope of the true D differs from that of a pure pole pair by the factor 1 + eta,
  // which takes the derivative of Y(s)/A(s) and the reactive part of D at p. The input
  // numerator is -R (1 + s tau) / (tau^2 (1 + eta)) (differential output per side's
  // current), matched at the band centre: 1 + eta is the input coupling's gain error,
  // and its angle the signal path's extra phase. A current into xp reaches vg through
  // C2 only, as s tau / (1 + s tau) of a current into vg, so its numerator is
  // -R s tau / (tau^2 (1 + eta)) and it has no gain at DC.
  function automatic resonator_t set_pole(resonator_t r, network_t n, real q, real f0_hz,
                                          real q_open, real band_hz);
    /*verilator no_inline_task*/
    real      w0 = 2.0 * PI * f0_hz;
    real      a1 = w0 / q;
    real      wd = w0 * $sqrt(1.0 - 0.25 / (q * q));
    complex_t p = cx(-a1 / 2.0, wd);
    complex_t one = cx(1.0, 0.0);
    complex_t zero_p = cadd(one, cscale(r.tau, p));
    complex_t pt = cscale(r.tau, p);
    complex_t reactive;
    complex_t opamp;
    complex_t eta;
    complex_t numerator;
    complex_t numerator_x;
    complex_t s = cx(0.0, 2.0 * PI * band_hz);

    reactive = csub(cx(-a1, 0.0), cdiv(cadd(one, cmul(pt, pt)), cscale(r.tau, zero_p)));
    opamp = cadd(cmul(admittance_slope(n, r.tau, p), inverse_gain(n, p)),
                 cscale(1.0 / n.w_unity, admittance(n, r.tau, p)));
    opamp = cscale(n.r_unit / (2.0 * r.tau * r.tau), cmul(zero_p, opamp));
    eta = cdiv(cadd(reactive, opamp), cx(0.0, 2.0 * wd));

    numerator = cdiv(cscale(-n.r_unit / (r.tau * r.tau), cadd(one, cscale(r.tau, s))), cadd(one, eta));
    numerator_x = cdiv(cscale(-n.r_unit / (r.tau * r.tau), cscale(r.tau, s)), cadd(one, eta));
    r.w0 = w0;
    r.inverse_q = 1.0 / q;
    r.inverse_q_open = 1.0 / q_open;
    r.b0 = numerator.re;
    r.b1 = numerator.im / s.im;
    r.bx0 = numerator_x.re;
    r.bx1 = numerator_x.im / s.im;
    return r;
  endfunction

  // Describing function of a hard limit at level: the gain a sine of this amplitude sees.
  function automatic real describing(real amplitude, real level);
    /*verilator no_inline_task*/
    real ratio;
    if (amplitude <= level) return 1.0;
    ratio = level / amplitude;
    return 2.0 / PI * ($asin(ratio) + ratio * $sqrt(1.0 - ratio * ratio));
  endfunction

  // Hard limit whose describing function is 1 dB down at the amplitude swing.
  function automatic real limit_level(real swing);
    /*verilator no_inline_task*/
    real low = 0.0;
    real high = 1.0;
    for (int i = 0; i < 60; i++) begin
      if (describing(1.0, (low + high) / 2.0) < $pow(10.0, -1.0 / 20.0)) low = (low + high) / 2.0;
      else high = (low + high) / 2.0;
    end
    return swing * (low + high) / 2.0;
  endfunction

  // One step of h seconds with the inputs u (at vg) and ux (at xp) held. The state
  // advances by its exact transition matrix Phi = exp(M h) and the held inputs by
  // M^-1 (Phi - I) (b u + bx ux).
  // A ring past the limit is slowed and loses gain in the Q bank as the describing
  // function N of its amplitude: w = w0 sqrt(N) and 1/Q = 1/Q_open - N (1/Q_open - 1/Q),
  // which settles an oscillating code's ring where the bank's loss of gain meets the
  // damping. Far above the threshold this lands near 17 MHz, as the transistors do.
  // The amplitude is the state's energy averaged over a few cycles: the peaks of the
  // shaped noise in conversion reach the limit without being a ring, and detuning the
  // resonator on each of them would wreck the loop.
  function automatic resonator_t advance(resonator_t r, real h, real u, real ux, real level);
    /*verilator no_inline_task*/
    real gain;
    real w;
    real a1;
    real alpha;
    real wd;
    real decay;
    real c;
    real s;
    real phi11, phi12, phi21, phi22;
    real v1, v2;
    real x1, x2;

    if (h <= 0.0) return r;
    gain = describing($sqrt(r.energy), level);
    w = r.w0 * $sqrt(gain);
    a1 = w * (r.inverse_q_open - gain * (r.inverse_q_open - r.inverse_q));
    alpha = a1 / 2.0;
    wd = $sqrt(w * w - alpha * alpha);
    decay = $exp(-alpha * h);
    c = $cos(wd * h);
    s = $sin(wd * h) / wd;

    phi11 = decay * (c - s * alpha);
    phi12 = decay * s * w;
    phi21 = -decay * s * w;
    phi22 = decay * (c + s * alpha);

    v1 = r.b1 * u + r.bx1 * ux;
    v2 = (r.b0 * u + r.bx0 * ux) / w;
    x1 = phi11 * r.x1 + phi12 * r.x2 - (phi21 * v1 + (phi22 - 1.0) * v2) / w;
    x2 = phi21 * r.x1 + phi22 * r.x2
       + ((phi11 - 1.0) * v1 + phi12 * v2) / w - a1 * (phi21 * v1 + (phi22 - 1.0) * v2) / (w * w);

    // integral of x1 over the step, from dx/dt = M x + b u
    r.average = -((x2 - r.x2) - v2 * h) / (w * h);
    r.x1 = x1;
    r.x2 = x2;
    r.energy = r.energy + (x1 * x1 + x2 * x2 - r.energy) * (1.0 - $exp(-h / r.smoothing));
    return r;
  endfunction

  // The resonator at rest under held inputs u (at vg) and ux (at xp), as a DC operating
  // point leaves it: both derivatives zero.
  function automatic resonator_t rest(resonator_t r, real u, real ux);
    /*verilator no_inline_task*/
    real a1 = r.w0 * r.inverse_q;
    r.x1 = (r.b0 * u + r.bx0 * ux) / (r.w0 * r.w0);
    r.x2 = (a1 * r.x1 - r.b1 * u - r.bx1 * ux) / r.w0;
    r.energy = r.x1 * r.x1;
    r.average = r.x1;
    return r;
  endfunction

  // The quench switch ties each output to its virtual ground, and C2 empties through
  // R2 in about tau.
  function automatic resonator_t quench(resonator_t r, real h);
    /*verilator no_inline_task*/
    r.x1 = 0.0;
    r.x2 = r.x2 * $exp(-h / r.tau);
    r.energy = r.x2 * r.x2;
    r.average = 0.0;
    return r;
  endfunction

  // NOISE
  // xorshift64* and Box-Muller, so a seed gives the same record on every machine.

  function automatic longint unsigned next_random(longint unsigned state);
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return state;
  endfunction

  function automatic real uniform(longint unsigned state);
    longint unsigned scrambled = state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

endpackage
