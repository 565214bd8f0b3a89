// ==============================================================================
// rotdsm_model.sv        Real-number model of the rotdsm loop
// ==============================================================================
module rotdsm_model #(parameter string PARAMETERS = "model.params") (
    input  logic       clk,
    input  logic       test,
    input  logic       rst,
    input  real        vin,
    output logic [6:0] q
);

    // --------------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------------
    localparam int  STEPS  = 128;
    localparam int  UNITS  = 7;
    localparam real PI     = 3.14159265358979323846;
    // reset switches per side, as in input_network and loop_network
    localparam real RESET1 = 600.0;
    localparam real RESET2 = 5.0e3;

    typedef string words_t[$];
    typedef real   state_t[7];
    localparam int X1 = 0, VG1 = 1, VG = 2, V = 3, G = 4, VX = 5, VY = 6;

    // --------------------------------------------------------------------------
    // Parameters, as in the file
    // --------------------------------------------------------------------------
    real fs, full_scale, quantizer_range, levels;
    real rin, ru1, c1, cp1, a1, gbw1;
    real r2, cff, c2, cvg, ru2, dac2_sign, cu, cu_sign, ru, ru_sign;
    real ra, cg, cpg, ru3, dac3_sign;
    real gm, go, cin, cout, fnd, fnd2, cq, cv;
    real td, td3, td2, rc;
    real weights [UNITS], weights2 [UNITS], weights3 [UNITS], thresholds [UNITS];
    real offset_v, noise_v_rthz, swing1_v, swing2_v, rc_corner, seed;

    // --------------------------------------------------------------------------
    // Derived values
    // --------------------------------------------------------------------------
    real ts, w1, wa, wb, g1, g2, g3, ga, gu, noise_rms;
    real g_in, g_tap, vos, test_gain;
    real c_vg1, c_vg, c_v, c_g;
    real solve_full [3][3];
    real solve_held [2][2];
    real unit1 [UNITS], unit2 [UNITS], unit3 [UNITS];

    // --------------------------------------------------------------------------
    // Loop state
    // --------------------------------------------------------------------------
    state_t     state;
    logic [6:0] bits_after;
    real        dac1_before, dac1_after, dac2_before, dac2_after, dac3_before, dac3_after;
    real        dac1, dac2, dac3;
    real        u_start, u_slope, noise_start, noise_slope;
    logic       reset_on;
    logic       shorted;
    logic       started;
    longint unsigned noise_state;

    // quantizer input and x1 at the last rising edge, for testbenches
    real v_sampled, x1_sampled;

    // ==========================================================================
    // Parameter file
    // ==========================================================================
    function automatic words_t split(string line);
        words_t words;
        string  word = "";
        for (int i = 0; i < line.len(); i++) begin
            byte c = line[i];
            if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(c)};
            end
        end
        if (word.len() > 0) words.push_back(word);
        return words;
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Plain decimal or exponent form only, so nan, inf, hex and a number with
    // trailing letters are refused before the conversion.
    function automatic bit is_number(string word);
        int  i = 0;
        bit  digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin i++; digits = 1; end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin i++; digits = 1; end
        end
        if (!digits) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            bit exponent = 0;
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            while (i < word.len() && is_digit(word[i])) begin i++; exponent = 1; end
            if (!exponent) return 0;
        end
        return i == word.len();
    endfunction

    function automatic int expected_count(string name);
        if (name == "weights" || name == "weights2" || name == "weights3" || name == "thresholds")
            return UNITS;
        return 1;
    endfunction

    function automatic words_t known_names();
        words_t names = '{
            "fs", "full_scale", "quantizer_range", "levels",
            "rin", "ru1", "c1", "cp1", "a1", "gbw1",
            "r2", "cff", "c2", "cvg", "ru2", "dac2_sign",
            "ra", "cg", "cpg", "ru3", "dac3_sign",
            "cu", "cu_sign", "ru", "ru_sign",
            "gm", "go", "cin", "cout", "fnd", "fnd2", "cq", "cv",
            "td", "td3", "td2", "rc", "weights", "weights2", "weights3", "thresholds",
            "offset_v", "noise_v_rthz", "swing1_v", "swing2_v", "rc_corner", "seed"};
        return names;
    endfunction

    real entries [string][$];

    task automatic read_parameters();
        int     file;
        int     number = 0;
        string  line;
        words_t names = known_names();

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "rotdsm_model: cannot open %s", PARAMETERS);
        while ($fgets(line, file) > 0) begin
            words_t words = split(line);
            string  name;
            bit     known = 0;
            number++;
            if (words.size() == 0) continue;
            name = words[0];
            if (name[0] == "#") continue;
            foreach (names[i]) if (names[i] == name) known = 1;
            if (!known)
                $fatal(1, "rotdsm_model: %s line %0d: unknown parameter %s", PARAMETERS, number, name);
            if (entries.exists(name))
                $fatal(1, "rotdsm_model: %s line %0d: %s given twice", PARAMETERS, number, name);
            if (words.size() - 1 != expected_count(name))
                $fatal(1, "rotdsm_model: %s line %0d: %s takes %0d values, %0d given",
                       PARAMETERS, number, name, expected_count(name), words.size() - 1);
            entries[name] = {};
            for (int i = 1; i < words.size(); i++) begin
                real value;
                if (!is_number(words[i]) || $sscanf(words[i], "%f", value) != 1)
                    $fatal(1, "rotdsm_model: %s line %0d: %s = '%s' is not a number",
                           PARAMETERS, number, name, words[i]);
                if (value != value || value > 1.0e300 || value < -1.0e300)
                    $fatal(1, "rotdsm_model: %s line %0d: %s = '%s' is not finite",
                           PARAMETERS, number, name, words[i]);
                entries[name].push_back(value);
            end
        end
        $fclose(file);
        foreach (names[i])
            if (!entries.exists(names[i]))
                $fatal(1, "rotdsm_model: %s: parameter %s is missing", PARAMETERS, names[i]);
    endtask

    function automatic real entry(string name);
        return entries[name][0];
    endfunction

    task automatic take_parameters();
        fs = entry("fs");  full_scale = entry("full_scale");
        quantizer_range = entry("quantizer_range");  levels = entry("levels");
        rin = entry("rin");  ru1 = entry("ru1");  c1 = entry("c1");  cp1 = entry("cp1");
        a1 = entry("a1");  gbw1 = entry("gbw1");
        r2 = entry("r2");  cff = entry("cff");  c2 = entry("c2");  cvg = entry("cvg");
        ru2 = entry("ru2");  dac2_sign = entry("dac2_sign");
        cu = entry("cu");  cu_sign = entry("cu_sign");  ru = entry("ru");  ru_sign = entry("ru_sign");
        ra = entry("ra");  cg = entry("cg");  cpg = entry("cpg");  ru3 = entry("ru3");
        dac3_sign = entry("dac3_sign");
        gm = entry("gm");  go = entry("go");  cin = entry("cin");  cout = entry("cout");
        fnd = entry("fnd");  fnd2 = entry("fnd2");  cq = entry("cq");  cv = entry("cv");
        td = entry("td");  td3 = entry("td3");  td2 = entry("td2");  rc = entry("rc");
        for (int k = 0; k < UNITS; k++) begin
            weights[k]    = entries["weights"][k];
            weights2[k]   = entries["weights2"][k];
            weights3[k]   = entries["weights3"][k];
            thresholds[k] = entries["thresholds"][k];
        end
        offset_v = entry("offset_v");  noise_v_rthz = entry("noise_v_rthz");
        swing1_v = entry("swing1_v");  swing2_v = entry("swing2_v");
        rc_corner = entry("rc_corner");  seed = entry("seed");
    endtask

    // --------------------------------------------------------------------------
    // Parameter checks
    // --------------------------------------------------------------------------
    task automatic require(bit condition, string message);
        if (!condition) $fatal(1, "rotdsm_model: %s: %s", PARAMETERS, message);
    endtask

    task automatic check_parameters();
        real sum1 = 0.0, sum2 = 0.0, sum3 = 0.0;
        require(levels == 8.0, "levels must be 8 for a 7-comparator quantizer");
        require(fs > 0 && full_scale > 0 && quantizer_range > 0, "fs, full_scale and quantizer_range must be positive");
        require(rin > 0 && ru1 > 0 && c1 > 0 && a1 > 0 && gbw1 > 0, "rin, ru1, c1, a1 and gbw1 must be positive");
        require(r2 > 0 && c2 > 0 && ru2 > 0 && ra > 0 && cg > 0 && ru3 > 0, "r2, c2, ru2, ra, cg and ru3 must be positive");
        require(gm > 0 && rc > 0, "gm and rc must be positive");
        require(cp1 >= 0 && cff >= 0 && cvg >= 0 && cpg >= 0 && cu >= 0 && ru >= 0, "passive parasitics must not be negative");
        require(go >= 0 && cin >= 0 && cout >= 0 && fnd >= 0 && fnd2 >= 0 && cq >= 0 && cv >= 0, "ota2 figures must not be negative");
        require((dac2_sign == 1 || dac2_sign == -1) && (dac3_sign == 1 || dac3_sign == -1), "DAC signs must be 1 or -1");
        require((cu_sign == 1 || cu_sign == -1) && (ru_sign == 1 || ru_sign == -1), "feedforward signs must be 1 or -1");
        require(td > 0 && td < 1 && td + td3 > 0 && td + td3 < 1 && 0.5 + td2 > 0 && 0.5 + td2 < 1,
                "DAC delays leave the clock period");
        require(swing1_v > 0 && swing2_v > 0 && noise_v_rthz >= 0, "swings must be positive and the noise not negative");
        require(seed >= 0 && seed == real'(longint'(seed)), "seed must be a whole number");
        for (int k = 0; k < UNITS; k++) begin
            require(weights[k] >= 0 && weights2[k] >= 0 && weights3[k] >= 0, "unit weights must not be negative");
            sum1 += weights[k];  sum2 += weights2[k];  sum3 += weights3[k];
        end
        require(sum1 > 0 && sum2 > 0 && sum3 > 0, "every DAC needs a unit");
    endtask

    // ==========================================================================
    // Start-up
    // ==========================================================================
    // Every resistor and passive capacitor moves by the square root of the RC
    // scale, so each RC product moves by rc while gm/C and gm*R move by sqrt(rc).
    task automatic derive();
        real scale = $sqrt(rc);
        rin = rin * scale;  ru1 = ru1 * scale;  r2 = r2 * scale;  ru2 = ru2 * scale;
        ra = ra * scale;  ru3 = ru3 * scale;  ru = ru * scale;
        c1 = c1 * scale;  cp1 = cp1 * scale;  cff = cff * scale;  c2 = c2 * scale;
        cvg = cvg * scale;  cg = cg * scale;  cpg = cpg * scale;  cu = cu * scale;  cv = cv * scale;

        ts = 1.0 / fs;
        w1 = 2.0 * PI * gbw1;
        wa = 2.0 * PI * (fnd > 0 ? fnd : fnd2);
        wb = 2.0 * PI * (fnd > 0 ? fnd2 : 0.0);
        ga = 1.0 / ra;
        gu = ru > 0 ? 1.0 / ru : 0.0;
        g_in  = 1.0 / rin;
        g_tap = 2.0 / rin;
        g1 = 0.0;  g2 = 0.0;  g3 = 0.0;
        for (int k = 0; k < UNITS; k++) begin
            unit1[k] = weights[k] / ru1;   g1 += unit1[k];
            unit2[k] = weights2[k] / ru2;  g2 += unit2[k];
            unit3[k] = weights3[k] / ru3;  g3 += unit3[k];
        end
        // one-sided density N from samples held over a clock and interpolated
        noise_rms = noise_v_rthz * $sqrt(fs / 2.0);

        // opamp1's offset from the input-referred one, and the gain with
        // which the TEST short raises it at the code
        vos       = -offset_v * g_in / (g_in + g1);
        test_gain = (g_tap + g1) / (g_in + g1);

        // capacitance seen at each node
        c_vg1 = c1 + cp1;
        c_vg  = c2 + cff + cg + cu + cvg + cin;
        c_v   = c2 + cout + cq + cv;
        c_g   = cg + cpg;
        invert_capacitance();
    endtask

    // The node equations couple vg, v and g through C2 and Cg:
    //   [ c_vg  C2   -Cg ] [vg']   [q_vg]
    //   [ C2    c_v   0  ] [v' ] = [q_v ]
    //   [ -Cg   0    c_g ] [g' ]   [q_g ]
    // and with v held at its swing only vg and g remain.
    task automatic invert_capacitance();
        real m [3][3];
        real det;
        m = '{'{c_vg, c2, -cg}, '{c2, c_v, 0.0}, '{-cg, 0.0, c_g}};
        det = m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
        require(det > 0, "capacitance matrix at vg, v and g is singular");
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++) begin
                int r0 = (j + 1) % 3, r1 = (j + 2) % 3, k0 = (i + 1) % 3, k1 = (i + 2) % 3;
                solve_full[i][j] = (m[r0][k0] * m[r1][k1] - m[r0][k1] * m[r1][k0]) / det;
            end
        det = c_vg * c_g - cg * cg;
        require(det > 0, "capacitance matrix at vg and g is singular");
        solve_held = '{'{c_g / det, cg / det}, '{cg / det, c_vg / det}};
    endtask

    // ==========================================================================
    // Noise
    // ==========================================================================
    // splitmix64 of the seed, so that small seeds give unrelated streams
    function automatic void seed_noise();
        longint unsigned z = longint'(seed) + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        noise_state = z ^ (z >> 31);
        if (noise_state == 0) noise_state = 64'h1;
    endfunction

    // xorshift64* and Box-Muller, so the draws repeat run to run
    function automatic real uniform();
        longint unsigned x = noise_state;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        noise_state = x;
        x = x * 64'h2545F4914F6CDD1D;
        return (real'(x >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // ==========================================================================
    // DACs
    // ==========================================================================
    // Each unit is a Thevenin source of +-FS behind its own conductance. A high
    // bit drives -FS into the node, so the DAC subtracts the code.
    function automatic real dac_drive(logic [6:0] bits, real units [UNITS], real sign);
        real sum = 0.0;
        for (int k = 0; k < UNITS; k++)
            sum += units[k] * (bits[k] ? -sign * full_scale : sign * full_scale);
        return sum;
    endfunction

    // ==========================================================================
    // Node equations
    // ==========================================================================
    // time is the fraction of the period since the rising edge
    function automatic state_t slope(state_t s, real time_fraction);
        state_t d;
        real x1 = s[X1], vg1 = s[VG1], vg = s[VG], v = s[V], g = s[G], vx = s[VX], vy = s[VY];
        real u     = u_start + u_slope * time_fraction;
        real du    = u_slope * fs;
        real noise = noise_start + noise_slope * time_fraction;
        real reset1 = reset_on ? 1.0 / RESET1 : 0.0;
        real reset2 = reset_on ? 1.0 / RESET2 : 0.0;
        real gm_input = wb > 0 ? vy : (wa > 0 ? vx : vg);
        real i_in, i_noise, i_vg1, i_vg, i_v, i_g, q_vg1, q_vg;

        // opamp1, one pole with its offset, held at its swing
        d[X1] = w1 * (vg1 - vos) - w1 / a1 * x1;
        if ((x1 >= swing1_v && d[X1] > 0) || (x1 <= -swing1_v && d[X1] < 0)) d[X1] = 0.0;

        // poles of ota2's gm
        d[VX] = wa > 0 ? wa * (vg - vx) : 0.0;
        d[VY] = wb > 0 ? wb * (vx - vy) : 0.0;

        // input network: the pins through Rin, or in test mode Rin/2 from
        // the shorted taps. The noise is referred to the input through Rin.
        i_in    = shorted ? g_tap * (0.0 - vg1) : g_in * (u - vg1);
        i_noise = (shorted ? test_gain : 1.0) * g_in * noise;

        // resistive currents into each node (C1 and C2 return to the other side)
        i_vg1 = i_in + i_noise + (dac1 - g1 * vg1) - reset1 * (vg1 + x1);
        i_vg  = (x1 - vg) / r2 + (dac2 - g2 * vg) + gu * (ru_sign * u - vg)
              - reset2 * (vg + v) - reset2 * (vg - g);
        i_v   = gm * gm_input - (go + ga) * v + ga * g - reset2 * (vg + v);
        i_g   = ga * (v - g) + (dac3 - g3 * g) + reset2 * (vg - g);

        // known slopes through C1, Cff and Cu
        q_vg1 = i_vg1 - c1 * d[X1];
        q_vg  = i_vg + cff * d[X1] + cu_sign * cu * du;

        // capacitance matrix
        d[VG1] = q_vg1 / c_vg1;
        d[VG]  = solve_full[0][0] * q_vg + solve_full[0][1] * i_v + solve_full[0][2] * i_g;
        d[V]   = solve_full[1][0] * q_vg + solve_full[1][1] * i_v + solve_full[1][2] * i_g;
        d[G]   = solve_full[2][0] * q_vg + solve_full[2][1] * i_v + solve_full[2][2] * i_g;

        // ota2 at its swing holds v, and its output current is what that takes
        if ((v >= swing2_v && d[V] > 0) || (v <= -swing2_v && d[V] < 0)) begin
            d[V]  = 0.0;
            d[VG] = solve_held[0][0] * q_vg + solve_held[0][1] * i_g;
            d[G]  = solve_held[1][0] * q_vg + solve_held[1][1] * i_g;
        end
        return d;
    endfunction

    // ==========================================================================
    // Time steps
    // ==========================================================================
    function automatic state_t add(state_t s, state_t d, real factor);
        state_t r;
        for (int i = 0; i < 7; i++) r[i] = s[i] + factor * d[i];
        return r;
    endfunction

    // One RK4 step from fraction t over span (fractions of the period)
    task automatic rk4(real t, real span);
        state_t k1, k2, k3, k4;
        real h = span * ts;
        k1 = slope(state, t);
        k2 = slope(add(state, k1, h / 2.0), t + span / 2.0);
        k3 = slope(add(state, k2, h / 2.0), t + span / 2.0);
        k4 = slope(add(state, k3, h), t + span);
        for (int i = 0; i < 7; i++)
            state[i] = state[i] + h / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
        if (state[X1] >  swing1_v) state[X1] =  swing1_v;
        if (state[X1] < -swing1_v) state[X1] = -swing1_v;
        if (state[V]  >  swing2_v) state[V]  =  swing2_v;
        if (state[V]  < -swing2_v) state[V]  = -swing2_v;
    endtask

    // Steps from one fraction of the period to another on the grid of STEPS
    // a period, split at each DAC edge so that every step sees constant levels.
    task automatic advance(real from, real to);
        real edges [3];
        real t = from;
        edges = '{td, td + td3, 0.5 + td2};
        while (t < to - 1.0e-12) begin
            real stop = (($floor(t * STEPS + 1.0e-9) + 1.0) / STEPS);
            real middle;
            if (stop > to) stop = to;
            foreach (edges[e]) if (edges[e] > t + 1.0e-12 && edges[e] < stop) stop = edges[e];
            middle = (t + stop) / 2.0;
            dac1 = middle > edges[0] ? dac1_after : dac1_before;
            dac3 = middle > edges[1] ? dac3_after : dac3_before;
            dac2 = middle > edges[2] ? dac2_after : dac2_before;
            rk4(t, stop - t);
            t = stop;
        end
    endtask

    // ==========================================================================
    // Clock
    // ==========================================================================
    // The quantizer decides on the rising edge. vin, test and a noise sample
    // are taken there once a clock. vin and the noise are interpolated
    // linearly over the next period, so they arrive one clock late and a
    // capacitor fed from the pins sees a continuous signal, while the TEST
    // short acts from the edge on. rst is sampled at both edges for the half
    // period that follows. The logic changes rst on the falling edge, so the
    // reset switches act half a clock after it.
    task automatic decide();
        logic [6:0] bits;
        real sample;
        v_sampled  = state[V];
        x1_sampled = state[X1];
        for (int k = 0; k < UNITS; k++) bits[k] = state[V] > thresholds[k];
        bits_after  = bits;
        dac1_before = dac1_after;
        dac2_before = dac2_after;
        dac3_before = dac3_after;
        dac1_after  = dac_drive(bits, unit1, 1.0);
        dac2_after  = dac_drive(bits, unit2, dac2_sign);
        dac3_after  = dac_drive(bits, unit3, dac3_sign);

        sample  = noise_rms * gaussian();
        shorted = test;
        if (!started) begin
            u_start     = vin;
            noise_start = sample;
        end else begin
            u_start     = u_start + u_slope;
            noise_start = noise_start + noise_slope;
        end
        u_slope     = vin - u_start;
        noise_slope = sample - noise_start;
        started     = 1;
        q <= bits;
    endtask

    initial begin
        read_parameters();
        take_parameters();
        check_parameters();
        derive();
        seed_noise();
        state       = '{default: 0.0};
        // before the first decision the DACs hold four high bits, as in loop.tcl
        bits_after  = 7'b0001111;
        dac1_after  = dac_drive(bits_after, unit1, 1.0);
        dac2_after  = dac_drive(bits_after, unit2, dac2_sign);
        dac3_after  = dac_drive(bits_after, unit3, dac3_sign);
        started     = 0;
        u_start     = 0.0;
        u_slope     = 0.0;
        noise_start = 0.0;
        noise_slope = 0.0;
        shorted     = 1'b0;
        v_sampled   = 0.0;
        x1_sampled  = 0.0;
        q           = 7'b0001111;
    end

    always @(posedge clk) begin
        decide();
        reset_on = rst;
        advance(0.0, 0.5);
    end

    always @(negedge clk) begin
        reset_on = rst;
        advance(0.5, 1.0);
    end

endmodule
