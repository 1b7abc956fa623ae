// -----------------------------------------------------------------------------
// ilmara.sv: real-number model of the shaper channel
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ilmara_model (
    input  real        in,      // preamplifier source voltage, V (the model holds the 1 kOhm source)
    input  logic       en,      // 1 active, 0 sleep
    input  logic [3:0] trim,    // padding code
    input  logic [1:0] tsel,    // 0 open, 1 node1, 2 node2, 3 node3
    input  logic       fire,    // test charge on both edges
    output real        out,     // V
    output real        tbus,    // V
    output real        qinj     // charge delivered into the preamplifier input so far, C
);

    // -------------------------------------------------------------------------
    // Parameters, nominal at tt, overridden by +params=FILE
    // -------------------------------------------------------------------------
    // Each integrator is gain (1 + n1 s + n2 s^2) / (1 + s d / w0 + s^2 / w0^2),
    // the first one taken from the preamplifier source through the 1 kOhm
    // source. The numerator is the feedthrough of C1 past the follower. The
    // differentiator is k (1 + s tz) / (1 + s tau_d) about VREF, and the
    // output amplifier gain / (1 + s d / w0 + s^2 / w0^2) about the baseline.
    // Time constants are given at code 8.
    real time_step    = 0.1e-9;

    real int1_w0      = 2.3809e+07;
    real int1_d       = 1.8966;
    real int1_gain    = 0.97733;
    real int1_ratio   = 0.056729;
    real int1_n1      = 1.0065e-09;  // numerator terms, s and s^2
    real int1_n2      = 3.2467e-17;

    real int2_w0      = 2.3059e+07;
    real int2_d       = 1.8893;
    real int2_gain    = 0.97789;
    real int2_ratio   = 0.054236;
    real int2_n1      = 1.544e-09;
    real int2_n2      = 2.5817e-17;

    real diff_k       = 0.00089791;
    real diff_tz      = 4.8917e-05;
    real diff_tau     = 4.4771e-08;
    real diff_ratio   = 0.058339;

    real amp_gain     = 9.9934;
    real amp_w0       = 1.3569e+08;
    real amp_d        = 1.6276;
    real amp_pair     = 1;           // 0 leaves the pole pair out
    real amp_pole     = 0;           // added real pole, s, 0 for none

    real vref         = 1.7596;
    real baseline     = 1.7508;
    real in_level     = 0.8;         // operating point of in, node1, node2, node3
    real node1_level  = 0.80145;
    real node2_level  = 0.80296;
    real node3_level  = 1.7587;

    real sleep_level  = 0;           // out, tbus and the nodes in sleep
    real wake_latency = 5.7428e-07;  // en to the first valid output
    real wake_base    = -0.01;       // fast baseline error at the end of the latency, V
    real wake_amp     = -1.5189e-05; // relative amplitude error, held until wake_hold
    real wake_tau     = 2.15e-07;
    real wake_drift   = 0.00042003;  // slow baseline error, held until wake_hold
    real wake_hold    = 2e-06;

    real cinj         = 2.0195e-13;
    real rest_level   = 1.7598;

    // -------------------------------------------------------------------------
    // Static transfers: swept curves, held flat beyond their ends
    // -------------------------------------------------------------------------
    // Curve 0 maps in to node1, curve 1 node1 to node2, curve 2 node3 - vref to
    // out - vref. Without a file each is a straight line of unit slope, so
    // the default model never clips.
    localparam int CURVES = 3;
    localparam int POINTS = 1024;
    real curve_x [0:CURVES*POINTS-1];
    real curve_y [0:CURVES*POINTS-1];
    int  curve_count [0:CURVES-1];

    function automatic real lookup(input int curve, input real x);
        int low, high, middle, base;
        real x0, x1;
        base = curve * POINTS;
        if (curve_count[curve] < 2)
            return x;
        if (x <= curve_x[base])
            return curve_y[base];
        if (x >= curve_x[base + curve_count[curve] - 1])
            return curve_y[base + curve_count[curve] - 1];
        low = 0;
        high = curve_count[curve] - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve_x[base + middle] <= x)
                low = middle;
            else
                high = middle;
        end
        x0 = curve_x[base + low];
        x1 = curve_x[base + high];
        return curve_y[base + low] + (curve_y[base + high] - curve_y[base + low]) * (x - x0) / (x1 - x0);
    endfunction

    // slope over two curve intervals on each side
    function automatic real slope(input int curve, input real x);
        real h;
        h = 1e-3;
        if (curve_count[curve] >= 2)
            h = 2 * (curve_x[curve * POINTS + 1] - curve_x[curve * POINTS]);
        return (lookup(curve, x + h) - lookup(curve, x - h)) / (2 * h);
    endfunction

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    // One "name value" per line, or "curve N x y" for a point of curve N, with
    // # comments. An unknown name or a line that does not parse is fatal.
    task automatic read_parameters(input string path);
        int file, count, curve, line_number;
        string line, name;
        real value, x, y;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ilmara_model: cannot open parameter file %s", path);
        for (curve = 0; curve < CURVES; curve++)
            curve_count[curve] = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#")
                continue;
            if (name == "curve") begin
                count = $sscanf(line, "%s %d %f %f", name, curve, x, y);
                if (count != 4 || curve < 0 || curve >= CURVES || curve_count[curve] >= POINTS)
                    $fatal(1, "ilmara_model: %s line %0d: bad curve point", path, line_number);
                if (curve_count[curve] > 0 && x <= curve_x[curve * POINTS + curve_count[curve] - 1])
                    $fatal(1, "ilmara_model: %s line %0d: curve %0d not rising", path, line_number, curve);
                curve_x[curve * POINTS + curve_count[curve]] = x;
                curve_y[curve * POINTS + curve_count[curve]] = y;
                curve_count[curve]++;
                continue;
            end
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "ilmara_model: %s line %0d: no value for %s", path, line_number, name);
            if (name == "time_step")               time_step    = value;
            else if (name == "int1_w0")            int1_w0      = value;
            else if (name == "int1_d")             int1_d       = value;
            else if (name == "int1_gain")          int1_gain    = value;
            else if (name == "int1_ratio")         int1_ratio   = value;
            else if (name == "int1_n1")            int1_n1      = value;
            else if (name == "int1_n2")            int1_n2      = value;
            else if (name == "int2_w0")            int2_w0      = value;
            else if (name == "int2_d")             int2_d       = value;
            else if (name == "int2_gain")          int2_gain    = value;
            else if (name == "int2_ratio")         int2_ratio   = value;
            else if (name == "int2_n1")            int2_n1      = value;
            else if (name == "int2_n2")            int2_n2      = value;
            else if (name == "diff_k")             diff_k       = value;
            else if (name == "diff_tz")            diff_tz      = value;
            else if (name == "diff_tau")           diff_tau     = value;
            else if (name == "diff_ratio")         diff_ratio   = value;
            else if (name == "amp_gain")           amp_gain     = value;
            else if (name == "amp_w0")             amp_w0       = value;
            else if (name == "amp_d")              amp_d        = value;
            else if (name == "amp_pair")           amp_pair     = value;
            else if (name == "amp_pole")           amp_pole     = value;
            else if (name == "vref")               vref         = value;
            else if (name == "baseline")           baseline     = value;
            else if (name == "in_level")           in_level     = value;
            else if (name == "node1_level")        node1_level  = value;
            else if (name == "node2_level")        node2_level  = value;
            else if (name == "node3_level")        node3_level  = value;
            else if (name == "sleep_level")        sleep_level  = value;
            else if (name == "wake_latency")       wake_latency = value;
            else if (name == "wake_base")          wake_base    = value;
            else if (name == "wake_amp")           wake_amp     = value;
            else if (name == "wake_tau")           wake_tau     = value;
            else if (name == "wake_drift")         wake_drift   = value;
            else if (name == "wake_hold")          wake_hold    = value;
            else if (name == "cinj")               cinj         = value;
            else if (name == "rest_level")         rest_level   = value;
            else
                $fatal(1, "ilmara_model: %s line %0d: unknown parameter %s", path, line_number, name);
        end
        $fclose(file);
        if (line_number == 0)
            $fatal(1, "ilmara_model: parameter file %s is empty", path);
        if (time_step <= 0 || int1_w0 <= 0 || int2_w0 <= 0 || amp_w0 <= 0 || diff_tau <= 0 || wake_tau <= 0)
            $fatal(1, "ilmara_model: %s: time step, pole frequencies and time constants must be positive", path);
    endtask

    // -------------------------------------------------------------------------
    // Sections in discrete time
    // -------------------------------------------------------------------------
    // Each section is (n0 + n1 s + n2 s^2) / (1 + m1 s + m2 s^2), taken to
    // discrete time by the bilinear transform at the fixed step.
    localparam int INT1 = 0, INT2 = 1, DIFF = 2, AMP = 3, POLE = 4, SECTIONS = 5;
    real n0 [0:SECTIONS-1], n1 [0:SECTIONS-1], n2 [0:SECTIONS-1];
    real m1 [0:SECTIONS-1], m2 [0:SECTIONS-1];
    real b0 [0:SECTIONS-1], b1 [0:SECTIONS-1], b2 [0:SECTIONS-1];
    real a1 [0:SECTIONS-1], a2 [0:SECTIONS-1];
    real u_1 [0:SECTIONS-1], u_2 [0:SECTIONS-1], y_1 [0:SECTIONS-1], y_2 [0:SECTIONS-1];

    task automatic discretise(input int section);
        real k, a0;
        k = 2.0 / time_step;
        a0    = 1 + m1[section] * k + m2[section] * k * k;
        b0[section] = (n0[section] + n1[section] * k + n2[section] * k * k) / a0;
        b1[section] = (2 * n0[section] - 2 * n2[section] * k * k) / a0;
        b2[section] = (n0[section] - n1[section] * k + n2[section] * k * k) / a0;
        a1[section] = (2 - 2 * m2[section] * k * k) / a0;
        a2[section] = (1 - m1[section] * k + m2[section] * k * k) / a0;
    endtask

    task automatic advance(input int section, input real u, output real y);
        y = b0[section] * u + b1[section] * u_1[section] + b2[section] * u_2[section]
            - a1[section] * y_1[section] - a2[section] * y_2[section];
        u_2[section] = u_1[section];
        u_1[section] = u;
        y_2[section] = y_1[section];
        y_1[section] = y;
    endtask

    // steady state at a constant input
    task automatic settle(input int section, input real u);
        u_1[section] = u;
        u_2[section] = u;
        y_1[section] = n0[section] * u;
        y_2[section] = n0[section] * u;
    endtask

    // -------------------------------------------------------------------------
    // Trim law
    // -------------------------------------------------------------------------
    // Every capacitor of a section is Cb + code Cu, so its time constants scale
    // with (1 + ratio code) / (1 + 8 ratio) from their values at code 8.
    function automatic real trim_scale(input real ratio, input int code);
        return (1 + ratio * code) / (1 + 8 * ratio);
    endfunction

    task automatic pole_pair(input int section, input real w0, input real d);
        n0[section] = 1;
        n1[section] = 0;
        n2[section] = 0;
        m1[section] = d / w0;
        m2[section] = 1 / (w0 * w0);
    endtask

    task automatic configure(input int code);
        real scale;
        scale = trim_scale(int1_ratio, code);
        pole_pair(INT1, int1_w0 / scale, int1_d);
        n1[INT1] = int1_n1 * scale;
        n2[INT1] = int1_n2 * scale * scale;

        scale = trim_scale(int2_ratio, code);
        pole_pair(INT2, int2_w0 / scale, int2_d);
        n1[INT2] = int2_n1 * scale;
        n2[INT2] = int2_n2 * scale * scale;

        scale = trim_scale(diff_ratio, code);
        n0[DIFF] = diff_k;
        n1[DIFF] = diff_k * diff_tz * scale;
        n2[DIFF] = 0;
        m1[DIFF] = diff_tau * scale;
        m2[DIFF] = 0;

        pole_pair(AMP, amp_w0, amp_d);
        if (amp_pair == 0) begin
            m1[AMP] = 0;
            m2[AMP] = 0;
        end

        pole_pair(POLE, 1, 0);
        m1[POLE] = amp_pole;
        m2[POLE] = 0;

        for (int section = 0; section < SECTIONS; section++)
            discretise(section);
    endtask

    // -------------------------------------------------------------------------
    // Stage equations
    // -------------------------------------------------------------------------
    // Each active stage is its static transfer followed by unity-gain dynamics,
    // scaled about the operating point to the small-signal gain of the ac fit.
    real int1_scale, int2_scale, amp_scale;
    real int1_rest, int2_rest, amp_rest;
    real node1, node2, node3;
    int  code;

    task automatic operating_point;
        int1_rest  = lookup(0, in_level);
        int2_rest  = lookup(1, node1_level);
        amp_rest   = lookup(2, node3_level - vref);
        int1_scale = int1_gain / slope(0, in_level);
        int2_scale = int2_gain / slope(1, node1_level);
        amp_scale  = amp_gain / slope(2, node3_level - vref);
    endtask

    task automatic settle_all(input real level);
        settle(INT1, lookup(0, level));
        settle(INT2, lookup(1, node1_level + int1_scale * (lookup(0, level) - int1_rest)));
        settle(DIFF, 0);
        settle(AMP, 0);
        settle(POLE, 0);
        node1 = node1_level + int1_scale * (lookup(0, level) - int1_rest);
        node2 = node2_level + int2_scale * (lookup(1, node1) - int2_rest);
        node3 = node3_level;
    endtask

    // -------------------------------------------------------------------------
    // Time loop
    // -------------------------------------------------------------------------
    // A channel whose en is 1 at time 0 starts at its operating point, and
    // every later rise of en wakes it from sleep. Only 0 to 1 and 1 to 0 count
    // on fire, so that its level at time 0 injects nothing.
    string path;
    logic  fire_last = 1'bx;
    real   awake_since;
    logic  awake;
    logic  started_awake;

    initial begin
        real z1, z2, z3, z4, z5, elapsed, late, error_base, error_gain, signal;
        for (int curve = 0; curve < CURVES; curve++)
            curve_count[curve] = 0;
        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        operating_point();
        code = 8;
        configure(code);
        settle_all(in_level);
        awake = 0;
        awake_since = 0;
        qinj = 0;
        out = sleep_level;
        tbus = 0;

        #0;
        fire_last = fire;
        started_awake = (en === 1'b1);
        forever begin
            if (trim !== code[3:0] && !$isunknown(trim)) begin
                code = trim;
                configure(code);
            end

            if (en !== 1'b1) begin
                awake = 0;
                started_awake = 0;
                settle_all(in);
                out = sleep_level;
                node1 = sleep_level;
                node2 = sleep_level;
                node3 = sleep_level;
            end else begin
                if (!awake)
                    awake_since = $realtime * 1e-9;
                awake = 1;

                advance(INT1, lookup(0, in), z1);
                node1 = node1_level + int1_scale * (z1 - int1_rest);
                advance(INT2, lookup(1, node1), z2);
                node2 = node2_level + int2_scale * (z2 - int2_rest);
                advance(DIFF, node2 - node2_level, z3);
                node3 = node3_level + z3;
                advance(AMP, lookup(2, node3 - vref) - amp_rest, z4);
                advance(POLE, z4, z5);
                signal = amp_scale * z5;

                elapsed = $realtime * 1e-9 - awake_since;
                if (started_awake)
                    out = baseline + signal;
                else if (elapsed < wake_latency)
                    out = sleep_level;
                else begin
                    late = elapsed < wake_hold ? 1.0 : $exp(-(elapsed - wake_hold) / wake_tau);
                    error_base = wake_base * $exp(-(elapsed - wake_latency) / wake_tau) + wake_drift * late;
                    error_gain = wake_amp * late;
                    out = baseline + error_base + (1 + error_gain) * signal;
                end
            end

            case (tsel)
                2'd1:    tbus = node1;
                2'd2:    tbus = node2;
                2'd3:    tbus = node3;
                default: tbus = 0;
            endcase

            #(time_step * 1e9);
        end
    end

    // -------------------------------------------------------------------------
    // Test charge
    // -------------------------------------------------------------------------
    // The drive rests at rest_level and fire's rising edge pulls it to ground,
    // so -cinj rest_level enters the preamplifier input. The falling edge
    // returns the same charge.

    always @(fire) begin
        if (fire_last === 1'b0 && fire === 1'b1)
            qinj = qinj - cinj * rest_level;
        else if (fire_last === 1'b1 && fire === 1'b0)
            qinj = qinj + cinj * rest_level;
        fire_last = fire;
    end

endmodule
