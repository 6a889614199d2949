// Envelope model testbench

module pa_envelope_tb;
    timeunit 1ns;
    timeprecision 1ps;
    import pa_envelope_text::*;

    localparam real PI = 3.14159265358979323846;
    localparam real DEGREE = PI / 180.0;
    localparam real KNEE_V = 0.6;

    // Measurement settings
    localparam real LOAD_OHMS = 50.0;
    localparam int SAMPLE_NS = 5;
    localparam real SWEEP_STEP_DB = 0.02;
    localparam int MAXIMUM_SWEEP = 20000;
    localparam real COMPRESSION_DB = 1.0;
    localparam real PAE_REFERENCE_DBM = 10.0;
    localparam real NOT_REACHED = -1.0;
    localparam real STARTS_ABOVE = -2.0;
    // 1000 samples of 5 ns make exactly one 5 us period of the 200 kHz tone spacing.
    localparam int TONE_SAMPLES = 1000;
    localparam real TWO_TONE_TARGET_DBM = 4.0;
    localparam real TWO_TONE_TOLERANCE_DB = 0.001;
    localparam int BISECTION_STEPS = 60;
    localparam real IMD3_FLOOR_DBC = -200.0;
    localparam real TONE_FLOOR = 1e-6;
    // The checks' VDD differs from the tables' VDDPA, so that swapped supplies in the PAE show.
    localparam real CHECK_VDD = 1.8;

    // Known answers of tests/cases/make_model_cases.py
    localparam real LINE_GAIN = 6.0;
    localparam real LINE_PHASE_DEG = -15.0;
    localparam real CUBIC_C1 = 10.0;
    localparam real CUBIC_C3 = 27.0;
    localparam real CUBIC_LAST_COMPRESSION = 2.5;
    localparam real FIRST_ROW_V = 1e-3;

    // Instances
    localparam int LINE = 0, CUBIC = 1, PRODUCT = 2, INSTANCES = 3;
    real in_i[INSTANCES], in_q[INSTANCES], vddpa[INSTANCES];
    real out_i[INSTANCES], out_q[INSTANCES], i_vddpa[INSTANCES], i_vdd[INSTANCES];
    logic en[INSTANCES];
    logic [4:0] trim[INSTANCES];

    pa_envelope #(.TABLES_PLUSARG("line"), .KNEE_V(KNEE_V)) line (
        .in_i(in_i[LINE]), .in_q(in_q[LINE]), .en(en[LINE]), .trim(trim[LINE]), .vddpa(vddpa[LINE]),
        .out_i(out_i[LINE]), .out_q(out_q[LINE]), .i_vddpa(i_vddpa[LINE]), .i_vdd(i_vdd[LINE]));

    pa_envelope #(.TABLES_PLUSARG("cubic"), .KNEE_V(KNEE_V)) cubic (
        .in_i(in_i[CUBIC]), .in_q(in_q[CUBIC]), .en(en[CUBIC]), .trim(trim[CUBIC]), .vddpa(vddpa[CUBIC]),
        .out_i(out_i[CUBIC]), .out_q(out_q[CUBIC]), .i_vddpa(i_vddpa[CUBIC]), .i_vdd(i_vdd[CUBIC]));

    // Without +tables this instance reads nothing and stays off, instead of stopping the run.
    pa_envelope #(.TABLES_PLUSARG("tables"), .TABLES_REQUIRED(1'b0), .KNEE_V(KNEE_V)) product (
        .in_i(in_i[PRODUCT]), .in_q(in_q[PRODUCT]), .en(en[PRODUCT]), .trim(trim[PRODUCT]),
        .vddpa(vddpa[PRODUCT]), .out_i(out_i[PRODUCT]), .out_q(out_q[PRODUCT]), .i_vddpa(i_vddpa[PRODUCT]),
        .i_vdd(i_vdd[PRODUCT]));

    // Tables of each instance
    bit loaded[INSTANCES];
    bit rf_product;
    real vddpa_condition[INSTANCES];
    int code_condition[INSTANCES];
    real first_input[INSTANCES];
    real last_input[INSTANCES];

    task automatic learn_tables();
        loaded[LINE] = line.tables_loaded;
        vddpa_condition[LINE] = line.vddpa_condition;
        code_condition[LINE] = line.code_condition;
        first_input[LINE] = line.table_value[line.DRIVER][0][line.AMPLITUDE];
        last_input[LINE] = line.table_value[line.DRIVER][line.table_rows[line.DRIVER] - 1][line.AMPLITUDE];
        loaded[CUBIC] = cubic.tables_loaded;
        vddpa_condition[CUBIC] = cubic.vddpa_condition;
        code_condition[CUBIC] = cubic.code_condition;
        first_input[CUBIC] = cubic.table_value[cubic.DRIVER][0][cubic.AMPLITUDE];
        last_input[CUBIC] = cubic.table_value[cubic.DRIVER][cubic.table_rows[cubic.DRIVER] - 1][cubic.AMPLITUDE];
        loaded[PRODUCT] = product.tables_loaded;
        rf_product = product.rf_tables;
        if (loaded[PRODUCT]) begin
            vddpa_condition[PRODUCT] = product.vddpa_condition;
        end
        if (loaded[PRODUCT] && rf_product) begin
            code_condition[PRODUCT] = product.code_condition;
            first_input[PRODUCT] = product.table_value[product.DRIVER][0][product.AMPLITUDE];
            last_input[PRODUCT] =
                product.table_value[product.DRIVER][product.table_rows[product.DRIVER] - 1][product.AMPLITUDE];
        end
    endtask

    // Units
    function automatic real dbm(input real watts);
        return 10.0 * $log10(watts / 1e-3);
    endfunction

    function automatic real envelope_watts(input real re, input real im);
        return (re * re + im * im) / (2.0 * LOAD_OHMS);
    endfunction

    function automatic real wrapped_degrees(input real degrees);
        return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    endfunction

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // Icarus pads the shorter of two string literals in a ?: to the longer one's width.
    function automatic string either(input bit condition, input string yes, input string no);
        if (condition) return yes;
        return no;
    endfunction

    // Drive
    task automatic set_up(input int which, input real supply, input int code);
        en[which] = 1'b1;
        trim[which] = code[4:0];
        vddpa[which] = supply;
        in_i[which] = 0.0;
        in_q[which] = 0.0;
    endtask

    task automatic step(input int which, input real x_i, input real x_q);
        in_i[which] = x_i;
        in_q[which] = x_q;
        #SAMPLE_NS;
    endtask

    // CW sweep data
    // Icarus 13 takes no unpacked arrays as subroutine arguments, so the measurements work on these module arrays.
    localparam int PIN_DBM = 0, POUT_DBM = 1, GAIN_DB = 2, PHASE_DEG = 3, PAE_PCT = 4, SWEEP_COLUMNS = 5;
    real sweep[MAXIMUM_SWEEP][SWEEP_COLUMNS];
    int sweep_points;

    task automatic set_point(input int point, input real pin_dbm, input real gain_db, input real phase_deg,
                             input real pae_pct);
        sweep[point][PIN_DBM] = pin_dbm;
        sweep[point][POUT_DBM] = pin_dbm + gain_db;
        sweep[point][GAIN_DB] = gain_db;
        sweep[point][PHASE_DEG] = phase_deg;
        sweep[point][PAE_PCT] = pae_pct;
        sweep_points = point + 1;
    endtask

    // CW power sweep
    task automatic run_sweep(input int which, input real supply, input real vdd);
        real span_db, amplitude, pin_w, pout_w, phase;
        int points;
        if (!(first_input[which] > 0.0))
            $fatal(1, "model: the sweep starts at the first driver amplitude, which must be positive");
        span_db = 20.0 * $log10(last_input[which] / first_input[which]);
        points = $rtoi($floor(span_db / SWEEP_STEP_DB + 1e-9)) + 1;
        if (points > MAXIMUM_SWEEP)
            $fatal(1, "model: a sweep of %g dB takes %0d points, more than %0d", span_db, points, MAXIMUM_SWEEP);
        set_up(which, supply, code_condition[which]);
        for (int point = 0; point < points; point++) begin
            amplitude = first_input[which] * 10.0 ** (point * SWEEP_STEP_DB / 20.0);
            step(which, amplitude, 0.0);
            pin_w = envelope_watts(amplitude, 0.0);
            pout_w = envelope_watts(out_i[which], out_q[which]);
            phase = $atan2(out_q[which], out_i[which]) / DEGREE;
            if (point > 0) phase = sweep[point - 1][PHASE_DEG] + wrapped_degrees(phase - sweep[point - 1][PHASE_DEG]);
            set_point(point, dbm(pin_w), dbm(pout_w) - dbm(pin_w), phase,
                      100.0 * (pout_w - pin_w) / (supply * i_vddpa[which] + vdd * i_vdd[which]));
        end
    endtask

    // Sweep fit to measure
    function automatic bit sweep_usable();
        // Icarus 13 crashes on a return from inside nested loops, so a flag carries the verdict.
        bit usable = sweep_points >= 2;
        for (int point = 0; point < sweep_points; point++) begin
            for (int column = 0; column < SWEEP_COLUMNS; column++)
                if (!is_finite(sweep[point][column])) usable = 1'b0;
            if (point > 0 && sweep[point][PIN_DBM] <= sweep[point - 1][PIN_DBM]) usable = 1'b0;
        end
        return usable;
    endfunction

    // First fall of a column to a target, as a fractional point
    function automatic real first_fall(input int column, input real target);
        for (int point = 1; point < sweep_points; point++)
            if (sweep[point][column] <= target)
                return point - 1 + (target - sweep[point - 1][column]) / (sweep[point][column] - sweep[point - 1][column]);
        return NOT_REACHED;
    endfunction

    // First rise of a column to a target, as a fractional point
    function automatic real first_rise(input int column, input real target);
        if (sweep[0][column] > target) return STARTS_ABOVE;
        if (sweep[0][column] == target) return 0.0;
        for (int point = 1; point < sweep_points; point++)
            if (sweep[point][column] >= target)
                return point - 1 + (target - sweep[point - 1][column]) / (sweep[point][column] - sweep[point - 1][column]);
        return NOT_REACHED;
    endfunction

    function automatic real sweep_at(input int column, input real position);
        int point = $rtoi(position);
        if (point >= sweep_points - 1) return sweep[sweep_points - 1][column];
        return sweep[point][column] + (position - point) * (sweep[point + 1][column] - sweep[point][column]);
    endfunction

    // Largest deviation from the first point, up to a position or over the whole sweep
    function automatic real largest_deviation(input int column, input real position);
        real largest = 0.0;
        int last = position < 0.0 ? sweep_points - 1 : $rtoi(position);
        for (int point = 0; point <= last; point++)
            largest = larger(largest, absolute(sweep[point][column] - sweep[0][column]));
        if (position >= 0.0) largest = larger(largest, absolute(sweep_at(column, position) - sweep[0][column]));
        return largest;
    endfunction

    function automatic real compression_position();
        return first_fall(GAIN_DB, sweep[0][GAIN_DB] - COMPRESSION_DB);
    endfunction

    // Two-tone data, exp(j 2 pi k / N) and the output samples
    real cosine[TONE_SAMPLES], sine[TONE_SAMPLES];
    real tone_i[TONE_SAMPLES], tone_q[TONE_SAMPLES];

    task automatic make_twiddles();
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            cosine[sample] = $cos(2.0 * PI * sample / TONE_SAMPLES);
            sine[sample] = $sin(2.0 * PI * sample / TONE_SAMPLES);
        end
    endtask

    // DFT bin (1/N) sum y_k exp(-j 2 pi m k / N)
    function automatic real bin_re(input int bin);
        real sum = 0.0;
        int index;
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            index = ((bin * sample) % TONE_SAMPLES + TONE_SAMPLES) % TONE_SAMPLES;
            sum += tone_i[sample] * cosine[index] + tone_q[sample] * sine[index];
        end
        return sum / TONE_SAMPLES;
    endfunction

    function automatic real bin_im(input int bin);
        real sum = 0.0;
        int index;
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            index = ((bin * sample) % TONE_SAMPLES + TONE_SAMPLES) % TONE_SAMPLES;
            sum += tone_q[sample] * cosine[index] - tone_i[sample] * sine[index];
        end
        return sum / TONE_SAMPLES;
    endfunction

    function automatic real bin_magnitude(input int bin);
        return $hypot(bin_re(bin), bin_im(bin));
    endfunction

    // Tones fit to measure
    function automatic bit tones_usable();
        real largest = 0.0;
        bit finite = 1'b1;
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            if (!is_finite(tone_i[sample]) || !is_finite(tone_q[sample])) finite = 1'b0;
            else largest = larger(largest, $hypot(tone_i[sample], tone_q[sample]));
        end
        // Each tone must stand above rounding noise, a millionth of the largest sample.
        return finite && largest > 0.0 && bin_magnitude(0) > TONE_FLOOR * largest
            && bin_magnitude(1) > TONE_FLOOR * largest;
    endfunction

    // Worse IM3 of the two sides, each against its own tone
    function automatic real imd3_dbc();
        real lower = 20.0 * $log10(bin_magnitude(-1) / bin_magnitude(0));
        real upper = 20.0 * $log10(bin_magnitude(2) / bin_magnitude(1));
        return larger(lower, upper);
    endfunction

    function automatic real two_tone_output_dbm();
        return dbm((bin_magnitude(0) ** 2 + bin_magnitude(1) ** 2) / (2.0 * LOAD_OHMS));
    endfunction

    function automatic real two_tone_input_dbm(input real amplitude);
        return dbm(2.0 * envelope_watts(amplitude, 0.0));
    endfunction

    // Two tones, x = A (1 + exp(j 2 pi 200 kHz t)) over one period
    task automatic run_two_tone(input int which, input real amplitude);
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            step(which, amplitude * (1.0 + cosine[sample]), amplitude * sine[sample]);
            tone_i[sample] = out_i[which];
            tone_q[sample] = out_q[which];
        end
    endtask

    // Tone amplitude for the target total output, by bisection
    task automatic find_two_tone(input int which, input real supply, output real amplitude, output bit found);
        real low = 0.0;
        real high = last_input[which];
        set_up(which, supply, code_condition[which]);
        run_two_tone(which, high);
        found = tones_usable() && two_tone_output_dbm() >= TWO_TONE_TARGET_DBM;
        amplitude = high;
        if (found) begin
            repeat (BISECTION_STEPS) begin
                amplitude = 0.5 * (low + high);
                run_two_tone(which, amplitude);
                if (two_tone_output_dbm() < TWO_TONE_TARGET_DBM) low = amplitude;
                else high = amplitude;
            end
            amplitude = 0.5 * (low + high);
            run_two_tone(which, amplitude);
            found = tones_usable() && absolute(two_tone_output_dbm() - TWO_TONE_TARGET_DBM) <= TWO_TONE_TOLERANCE_DB;
        end
    endtask

    // Synthetic two-tone output
    // Tones at bins 0 and 1, IM3 at -1 and 2, and spurs at -2 and 3 that must not count.
    task automatic synthesize_tones(input real lower_tone, input real upper_tone, input real lower_im3,
                                    input real upper_im3);
        real angle;
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            angle = 2.0 * PI * sample / TONE_SAMPLES;
            tone_i[sample] = lower_tone * $cos(30.0 * DEGREE) + upper_tone * $cos(angle - 70.0 * DEGREE)
                + lower_im3 * $cos(-angle + 45.0 * DEGREE) + upper_im3 * $cos(2.0 * angle + 100.0 * DEGREE)
                + 0.05 * $cos(-2.0 * angle) + 0.07 * $cos(3.0 * angle);
            tone_q[sample] = lower_tone * $sin(30.0 * DEGREE) + upper_tone * $sin(angle - 70.0 * DEGREE)
                + lower_im3 * $sin(-angle + 45.0 * DEGREE) + upper_im3 * $sin(2.0 * angle + 100.0 * DEGREE)
                + 0.05 * $sin(-2.0 * angle) + 0.07 * $sin(3.0 * angle);
        end
    endtask

    // Checks
    int checks = 0;
    int failures = 0;

    task automatic report(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) failures++;
        $display("check %s %s %s", name, either(passed, "pass", "FAIL"), detail);
    endtask

    function automatic bit near(input real value, input real expected, input real tolerance);
        return is_finite(value) && absolute(value - expected) <= tolerance;
    endfunction

    // DFT and IMD3 on synthetic tones
    task automatic check_imd3_measurement();
        real expected;

        synthesize_tones(1.0, 1.0, 0.01, 0.001);
        report("imd3_lower_worse", tones_usable() && near(imd3_dbc(), -40.0, 1e-6),
               $sformatf("tones 1 and 1, IM3 0.01 below and 0.001 above: %.6f dBc, expected -40.000000", imd3_dbc()));

        synthesize_tones(1.0, 1.0, 0.001, 0.01);
        report("imd3_upper_worse", tones_usable() && near(imd3_dbc(), -40.0, 1e-6),
               $sformatf("tones 1 and 1, IM3 0.001 below and 0.01 above: %.6f dBc, expected -40.000000", imd3_dbc()));

        // Each side against its own tone: 0.01 / 0.5 above is the worse
        expected = 20.0 * $log10(0.02);
        synthesize_tones(1.0, 0.5, 0.004, 0.01);
        report("imd3_own_tone_upper", tones_usable() && near(imd3_dbc(), expected, 1e-6)
               && near(two_tone_output_dbm(), dbm(1.25 / (2.0 * LOAD_OHMS)), 1e-9),
               $sformatf("tones 1 and 0.5, IM3 0.004 and 0.01: %.6f dBc, expected %.6f; output %.6f dBm, expected %.6f",
                         imd3_dbc(), expected, two_tone_output_dbm(), dbm(1.25 / (2.0 * LOAD_OHMS))));
        synthesize_tones(0.5, 1.0, 0.01, 0.004);
        report("imd3_own_tone_lower", tones_usable() && near(imd3_dbc(), expected, 1e-6),
               $sformatf("tones 0.5 and 1, IM3 0.01 and 0.004: %.6f dBc, expected %.6f", imd3_dbc(), expected));

        synthesize_tones(1.0, 1.0, 0.0, 0.0);
        report("imd3_clean_tones", tones_usable() && imd3_dbc() < IMD3_FLOOR_DBC,
               $sformatf("equal tones without IM3: %.3g dBc, floor %.0f dBc", imd3_dbc(), IMD3_FLOOR_DBC));

        // Garbled: a NaN sample, and no tones at all
        synthesize_tones(1.0, 1.0, 0.01, 0.001);
        tone_q[TONE_SAMPLES / 2] = $sqrt(-1.0);
        report("imd3_rejects_nan", !tones_usable(), "a NaN sample must make the tones unusable");
        synthesize_tones(0.0, 0.0, 0.01, 0.001);
        report("imd3_rejects_no_tones", !tones_usable(), "IM3 and spurs without tones must be unusable");
        for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
            tone_i[sample] = 0.0;
            tone_q[sample] = 0.0;
        end
        report("imd3_rejects_silence", !tones_usable(), "samples all zero must be unusable");
    endtask

    // P1dB, AM/PM and reference search on synthetic sweeps
    task automatic check_sweep_measurement();
        real position, not_a_number;

        // 20 dB with expansion, first at or below 19 dB between points 2 and 3, a deeper dip later
        set_point(0, -10.0, 20.0, 10.0, 0.0);
        set_point(1, -9.0, 20.2, 11.0, 0.0);
        set_point(2, -8.0, 19.6, 7.0, 0.0);
        set_point(3, -7.0, 18.8, 11.5, 0.0);
        set_point(4, -6.0, 18.0, 40.0, 0.0);
        set_point(5, -5.0, 19.5, -50.0, 0.0);
        set_point(6, -4.0, 17.0, 60.0, 0.0);
        position = compression_position();
        report("p1db_crossing", sweep_usable() && near(position, 2.75, 1e-12)
               && near(sweep_at(POUT_DBM, position), 11.75, 1e-12) && near(sweep_at(GAIN_DB, position), 19.0, 1e-12),
               $sformatf("crossing at point %.6f, expected 2.75; P1dB %.6f dBm, expected 11.75", position,
                         sweep_at(POUT_DBM, position)));
        report("ampm_negative", near(largest_deviation(PHASE_DEG, position), 3.0, 1e-12),
               $sformatf("deviations 0, +1, -3, then +0.375 at P1dB: %.6f deg, expected 3",
                         largest_deviation(PHASE_DEG, position)));
        sweep[1][PHASE_DEG] = 9.0;
        sweep[2][PHASE_DEG] = 14.0;
        sweep[3][PHASE_DEG] = 4.0;
        report("ampm_positive", near(largest_deviation(PHASE_DEG, position), 4.0, 1e-12),
               $sformatf("deviations 0, -1, +4, then -3.5 at P1dB and -6 past it: %.6f deg, expected 4",
                         largest_deviation(PHASE_DEG, position)));
        sweep[1][PHASE_DEG] = 10.5;
        sweep[2][PHASE_DEG] = 9.0;
        sweep[3][PHASE_DEG] = 16.0;
        report("ampm_at_p1db", near(largest_deviation(PHASE_DEG, position), 4.25, 1e-12),
               $sformatf("deviations 0, +0.5, -1, then +4.25 at P1dB and +6 past it: %.6f deg, expected 4.25",
                         largest_deviation(PHASE_DEG, position)));

        // Exactly 1 dB down on a point
        set_point(0, -10.0, 20.0, 0.0, 0.0);
        set_point(1, -9.0, 19.5, 0.0, 0.0);
        set_point(2, -8.0, 19.0, 0.0, 0.0);
        set_point(3, -7.0, 18.0, 0.0, 0.0);
        position = compression_position();
        report("p1db_on_point", near(position, 2.0, 1e-12) && near(sweep_at(POUT_DBM, position), 11.0, 1e-12),
               $sformatf("gain 19 dB at point 2: point %.6f, P1dB %.6f dBm, expected 2 and 11", position,
                         sweep_at(POUT_DBM, position)));

        // At most 0.99 dB down
        set_point(0, -10.0, 20.0, 0.0, 0.0);
        set_point(1, -9.0, 20.2, 0.0, 0.0);
        set_point(2, -8.0, 19.5, 0.0, 0.0);
        set_point(3, -7.0, 19.01, 0.0, 0.0);
        set_point(4, -6.0, 19.2, 0.0, 0.0);
        report("p1db_never", sweep_usable() && compression_position() == NOT_REACHED,
               $sformatf("gain down at most 0.99 dB: point %.6f, expected %g (not reached)", compression_position(),
                         NOT_REACHED));

        // PAE where the output first reaches 10 dBm, between points 3 and 4
        set_point(0, -4.0, 10.0, 0.0, 10.0);
        set_point(1, -3.0, 10.0, 0.0, 12.0);
        set_point(2, -2.0, 10.0, 0.0, 14.0);
        set_point(3, -1.0, 10.5, 0.0, 18.0);
        set_point(4, 0.0, 10.5, 0.0, 22.0);
        set_point(5, 1.0, 8.0, 0.0, 24.0);
        set_point(6, 2.0, 9.5, 0.0, 26.0);
        position = first_rise(POUT_DBM, PAE_REFERENCE_DBM);
        report("pae_between", near(position, 3.5, 1e-12) && near(sweep_at(PAE_PCT, position), 20.0, 1e-12),
               $sformatf("output 9.5 then 10.5 dBm: point %.6f, PAE %.6f %%, expected 3.5 and 20", position,
                         sweep_at(PAE_PCT, position)));
        set_point(0, 0.0, 10.5, 0.0, 18.0);
        set_point(1, 1.0, 10.5, 0.0, 22.0);
        report("pae_starts_above", first_rise(POUT_DBM, PAE_REFERENCE_DBM) == STARTS_ABOVE,
               "a sweep that starts at 10.5 dBm output: must say it starts above");
        set_point(0, -11.0, 10.0, 0.0, 18.0);
        set_point(1, -10.5, 10.0, 0.0, 22.0);
        report("pae_not_reached", first_rise(POUT_DBM, PAE_REFERENCE_DBM) == NOT_REACHED,
               "a sweep that ends at -0.5 dBm output: must say 10 dBm is not reached");

        // Garbled sweeps
        set_point(0, -10.0, 20.0, 0.0, 0.0);
        report("sweep_rejects_one_point", !sweep_usable(), "a sweep of one point must be unusable");
        not_a_number = $sqrt(-1.0);
        set_point(1, -9.0, not_a_number, 0.0, 0.0);
        report("sweep_rejects_nan", !sweep_usable(), "a NaN gain must make the sweep unusable");
        set_point(1, -10.0, 20.0, 0.0, 0.0);
        report("sweep_rejects_repeated_input", !sweep_usable(), "an input power repeated must make the sweep unusable");
    endtask

    // Straight-line tables
    task automatic check_line();
        real gain_db, position, expected, amplitude, pae_expected;
        bit found;

        run_sweep(LINE, vddpa_condition[LINE], CHECK_VDD);
        gain_db = sweep[0][GAIN_DB];
        expected = 20.0 * $log10(LINE_GAIN);
        report("line_gain", sweep_usable() && near(gain_db, expected, 1e-9)
               && near(wrapped_degrees(sweep[0][PHASE_DEG] - LINE_PHASE_DEG), 0.0, 1e-9),
               $sformatf("gain %.9f dB, expected %.9f; phase %.9f deg, expected %.1f", gain_db, expected,
                         sweep[0][PHASE_DEG], LINE_PHASE_DEG));
        position = compression_position();
        report("line_no_compression", sweep_usable() && position == NOT_REACHED
               && largest_deviation(GAIN_DB, NOT_REACHED) < 1e-9,
               $sformatf("%0d points, p1db %s, gain deviation %.3g dB (limit 1e-9)", sweep_points,
                         either(position == NOT_REACHED, "not reached", "reached"), largest_deviation(GAIN_DB, NOT_REACHED)));

        // 10 mW out of 10/36 mW in, from 6.75 mA on VDDPA and 11.125 mA on VDD
        position = first_rise(POUT_DBM, PAE_REFERENCE_DBM);
        pae_expected = 100.0 * (10.0 - 10.0 / 36.0) / (vddpa_condition[LINE] * 6.75 + CHECK_VDD * 11.125);
        report("line_pae", position >= 0.0 && near(sweep_at(PAE_PCT, position), pae_expected, 1e-3),
               $sformatf("PAE at 10 dBm %.6f %%, expected %.6f", position >= 0.0 ? sweep_at(PAE_PCT, position) : 0.0,
                         pae_expected));

        find_two_tone(LINE, vddpa_condition[LINE], amplitude, found);
        report("line_imd3", found && imd3_dbc() < IMD3_FLOOR_DBC
               && near(two_tone_input_dbm(amplitude), TWO_TONE_TARGET_DBM - expected, TWO_TONE_TOLERANCE_DB),
               $sformatf("%s: %.3g dBc (floor %.0f dBc), output %.6f dBm, input %.6f dBm, expected %.6f",
                         either(found, "4 dBm found", "4 dBm NOT found"), imd3_dbc(), IMD3_FLOOR_DBC,
                         two_tone_output_dbm(), two_tone_input_dbm(amplitude), TWO_TONE_TARGET_DBM - expected));

        // Limiter above the driver's last row (1 V to 3 V), held below its first row
        set_up(LINE, vddpa_condition[LINE], code_condition[LINE]);
        step(LINE, 2.0 * $cos(40.0 * DEGREE), 2.0 * $sin(40.0 * DEGREE));
        report("line_limiter", near($hypot(out_i[LINE], out_q[LINE]), 3.0 * 2.0, 1e-12)
               && near($atan2(out_q[LINE], out_i[LINE]) / DEGREE, 40.0 + LINE_PHASE_DEG, 1e-9),
               $sformatf("2 V at 40 deg gives %.9f V at %.9f deg, expected 6 V at 25 deg",
                         $hypot(out_i[LINE], out_q[LINE]), $atan2(out_q[LINE], out_i[LINE]) / DEGREE));
        step(LINE, 1e-4, 0.0);
        report("line_below_table", near($hypot(out_i[LINE], out_q[LINE]), 1e-4 * LINE_GAIN, 1e-15)
               && near($atan2(out_q[LINE], out_i[LINE]) / DEGREE, LINE_PHASE_DEG, 1e-9),
               $sformatf("0.1 mV gives %.9g V at %.9f deg, expected 0.0006 V at -15 deg",
                         $hypot(out_i[LINE], out_q[LINE]), $atan2(out_q[LINE], out_i[LINE]) / DEGREE));
    endtask

    // Quiescent currents and enable
    task automatic check_currents();
        set_up(LINE, vddpa_condition[LINE], 3);
        step(LINE, 0.0, 0.0);
        report("iq_code_3", near(i_vddpa[LINE], 5.375e-3, 1e-12) && near(i_vdd[LINE], 11.8125e-3, 1e-12),
               $sformatf("RF off at code 3: VDDPA %.9g mA, VDD %.9g mA, expected 5.375 and 11.8125",
                         1e3 * i_vddpa[LINE], 1e3 * i_vdd[LINE]));
        set_up(LINE, vddpa_condition[LINE], 27);
        step(LINE, 0.0, 0.0);
        report("iq_code_27", near(i_vddpa[LINE], 8.375e-3, 1e-12) && near(i_vdd[LINE], 10.3125e-3, 1e-12),
               $sformatf("RF off at code 27: VDDPA %.9g mA, VDD %.9g mA, expected 8.375 and 10.3125",
                         1e3 * i_vddpa[LINE], 1e3 * i_vdd[LINE]));
        step(LINE, 0.1, 0.05);
        en[LINE] = 1'b0;
        #SAMPLE_NS;
        report("enable_low", out_i[LINE] == 0.0 && out_q[LINE] == 0.0 && i_vddpa[LINE] == 0.0 && i_vdd[LINE] == 0.0,
               $sformatf("EN low with drive: output %g %g V, currents %g %g A, expected all 0", out_i[LINE],
                         out_q[LINE], i_vddpa[LINE], i_vdd[LINE]));
        en[LINE] = 1'b1;
    endtask

    // Cubic tables and supply scaling
    task automatic check_cubic();
        real gain_db, p1db_dbm, half_gain_db, half_p1db_dbm, position, half_supply;
        real root, closed_form_dbm, amplitude, predicted, last_row, expected;
        bit found;

        // Sweep at the tables' VDDPA
        run_sweep(CUBIC, vddpa_condition[CUBIC], CHECK_VDD);
        gain_db = sweep[0][GAIN_DB];
        expected = 20.0 * $log10(CUBIC_C1 - CUBIC_C3 * FIRST_ROW_V ** 2);
        report("cubic_gain", sweep_usable() && near(gain_db, expected, 1e-9),
               $sformatf("small-signal gain %.9f dB, expected %.9f", gain_db, expected));
        position = compression_position();
        p1db_dbm = position >= 0.0 ? sweep_at(POUT_DBM, position) : 0.0;
        root = $sqrt(CUBIC_C1 * (1.0 - 10.0 ** (-COMPRESSION_DB / 20.0)) / CUBIC_C3);
        closed_form_dbm = dbm((CUBIC_C1 * root - CUBIC_C3 * root ** 3) ** 2 / (2.0 * LOAD_OHMS));
        report("cubic_p1db", position >= 0.0 && near(p1db_dbm, closed_form_dbm, 0.05),
               $sformatf("%s %.6f dBm, closed form %.6f dBm", either(position >= 0.0, "P1dB", "P1dB NOT reached"), p1db_dbm,
                         closed_form_dbm));

        // Two tones against the cubic's prediction
        find_two_tone(CUBIC, vddpa_condition[CUBIC], amplitude, found);
        predicted = 20.0 * $log10(CUBIC_C3 * amplitude ** 3 / absolute(CUBIC_C1 * amplitude - 3.0 * CUBIC_C3 * amplitude ** 3));
        report("cubic_imd3", found && near(imd3_dbc(), predicted, 0.05),
               $sformatf("%s: A %.9g V, %.6f dBc, predicted %.6f dBc", either(found, "4 dBm found", "4 dBm NOT found"),
                         amplitude, imd3_dbc(), predicted));

        // Half the supply scale
        half_supply = KNEE_V + 0.5 * (vddpa_condition[CUBIC] - KNEE_V);
        run_sweep(CUBIC, half_supply, CHECK_VDD);
        half_gain_db = sweep[0][GAIN_DB];
        position = compression_position();
        half_p1db_dbm = position >= 0.0 ? sweep_at(POUT_DBM, position) : 0.0;
        report("supply_p1db", position >= 0.0 && near(p1db_dbm - half_p1db_dbm, 20.0 * $log10(2.0), 0.05),
               $sformatf("VDDPA %.3f V (scale 0.5): P1dB %.6f dBm, %.6f dB below, expected %.6f", half_supply,
                         half_p1db_dbm, p1db_dbm - half_p1db_dbm, 20.0 * $log10(2.0)));
        report("supply_gain", sweep_usable() && near(half_gain_db, gain_db, 1e-3),
               $sformatf("small-signal gain %.6f dB at scale 0.5, %.6f dB at 1", half_gain_db, gain_db));

        // Stage limiter: 0.25 V at scale 0.5 is 0.5 V on the stage, past its last row
        last_row = $sqrt(CUBIC_LAST_COMPRESSION / CUBIC_C3);
        expected = 0.5 * last_row * (CUBIC_C1 - CUBIC_C3 * last_row ** 2);
        set_up(CUBIC, half_supply, code_condition[CUBIC]);
        step(CUBIC, 0.25, 0.0);
        report("stage_limiter", near($hypot(out_i[CUBIC], out_q[CUBIC]), expected, 1e-9),
               $sformatf("0.25 V at scale 0.5 gives %.9f V, expected %.9f", $hypot(out_i[CUBIC], out_q[CUBIC]),
                         expected));

        // RF currents: vddpa_ma 40 + 200 gate_v, vdd_ma 10 + 50 input_v, both from 1 mV, on 6.75 and 11.125 mA
        set_up(CUBIC, vddpa_condition[CUBIC], code_condition[CUBIC]);
        step(CUBIC, 0.05, 0.0);
        report("rf_current", near(i_vddpa[CUBIC], 16.55e-3, 1e-12) && near(i_vdd[CUBIC], 13.575e-3, 1e-12),
               $sformatf("50 mV at scale 1: VDDPA %.9f mA, VDD %.9f mA, expected 16.55 and 13.575", 1e3 * i_vddpa[CUBIC],
                         1e3 * i_vdd[CUBIC]));
        set_up(CUBIC, half_supply, code_condition[CUBIC]);
        step(CUBIC, 0.05, 0.0);
        report("rf_current_scaled", near(i_vddpa[CUBIC], 16.65e-3, 1e-12) && near(i_vdd[CUBIC], 13.575e-3, 1e-12),
               $sformatf("50 mV at scale 0.5: VDDPA %.9f mA, VDD %.9f mA, expected 16.65 and 13.575",
                         1e3 * i_vddpa[CUBIC], 1e3 * i_vdd[CUBIC]));
        set_up(CUBIC, KNEE_V, code_condition[CUBIC]);
        step(CUBIC, 0.05, 0.0);
        report("supply_at_knee", out_i[CUBIC] == 0.0 && out_q[CUBIC] == 0.0 && near(i_vddpa[CUBIC], 6.75e-3, 1e-12)
               && near(i_vdd[CUBIC], 13.575e-3, 1e-12),
               $sformatf("VDDPA at the knee: output %g %g V, VDDPA %.9f mA, VDD %.9f mA, expected 0 and 6.75 and 13.575",
                         out_i[CUBIC], out_q[CUBIC], 1e3 * i_vddpa[CUBIC], 1e3 * i_vdd[CUBIC]));
    endtask

    // Product figures
    task automatic measure_product(input real vdd);
        real position, amplitude;
        bit found;

        $display("model: product sweep from %g to %g V", first_input[PRODUCT], last_input[PRODUCT]);
        run_sweep(PRODUCT, vddpa_condition[PRODUCT], vdd);
        if (!sweep_usable()) $fatal(1, "model: the product sweep holds a value that is not a finite number");
        $display("gain_ss_db = %.9g", sweep[0][GAIN_DB]);
        position = compression_position();
        if (position == NOT_REACHED) begin
            $display("note: p1db not reached");
            $display("note: ampm_deg runs over the whole sweep");
        end else begin
            $display("p1db_dbm = %.9g", sweep_at(POUT_DBM, position));
        end
        $display("ampm_deg = %.9g", largest_deviation(PHASE_DEG, position));
        position = first_rise(POUT_DBM, PAE_REFERENCE_DBM);
        if (position == STARTS_ABOVE) $display("note: pae not measured, the sweep starts above 10 dBm output");
        else if (position == NOT_REACHED) $display("note: pae not measured, the output never reaches 10 dBm");
        else $display("pae_pct = %.9g", sweep_at(PAE_PCT, position));

        $display("model: product two-tone search");
        find_two_tone(PRODUCT, vddpa_condition[PRODUCT], amplitude, found);
        if (!found) begin
            $display("note: imd3 not measured, the two-tone output can't reach %g dBm", TWO_TONE_TARGET_DBM);
        end else begin
            $display("imd3_dbc = %.9g", imd3_dbc());
            $display("two_tone_pout_dbm = %.9g", two_tone_output_dbm());
            $display("two_tone_pin_dbm = %.9g", two_tone_input_dbm(amplitude));
        end
    endtask

    // Supply currents at a trim code, RF off
    task automatic read_code(input int code);
        set_up(PRODUCT, vddpa_condition[PRODUCT], code);
        step(PRODUCT, 0.0, 0.0);
        $display("iq_vddpa_ma = %.9g", 1e3 * i_vddpa[PRODUCT]);
        $display("iq_vdd_ma = %.9g", 1e3 * i_vdd[PRODUCT]);
    endtask

    // Run
    initial begin
        string text;
        real vdd;
        real value;
        int code;

        // The models read their tables at time 0
        #1;
        vdd = 2.0;
        code = -1;
        learn_tables();
        if ($value$plusargs("vdd=%s", text)) begin
            if (!is_number(text)) $fatal(1, "model: +vdd=%s is not a number", text);
            vdd = text.atoreal();
            if (!is_finite(vdd) || vdd <= 0.0) $fatal(1, "model: +vdd=%s must be a positive voltage", text);
        end
        if ($value$plusargs("read_code=%s", text)) begin
            if (!is_number(text)) $fatal(1, "model: +read_code=%s is not a number", text);
            value = text.atoreal();
            if (value != $floor(value) || value < 0.0 || value > 31.0)
                $fatal(1, "model: +read_code=%s is not a trim code from 0 to 31", text);
            if (!loaded[PRODUCT]) $fatal(1, "model: +read_code needs the product tables, +tables=DIR");
            code = $rtoi(value);
        end
        make_twiddles();

        $display("model: measurement checks on synthetic data");
        check_imd3_measurement();
        check_sweep_measurement();
        $display("model: straight-line tables");
        check_line();
        check_currents();
        $display("model: cubic tables");
        check_cubic();

        if (code >= 0) begin
            $display("model: product currents at code %0d", code);
            read_code(code);
        end else if (loaded[PRODUCT] && !rf_product) begin
            $fatal(1, "model: the product tables hold the quiescent currents alone, so only +read_code can use them");
        end else if (loaded[PRODUCT]) begin
            measure_product(vdd);
        end

        $display("checks = %0d failed = %0d", checks, failures);
        if (failures > 0) $fatal(1, "model: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
