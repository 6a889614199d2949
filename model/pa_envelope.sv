// Envelope model

// Number text
package pa_envelope_text;
    timeunit 1ns;
    timeprecision 1ps;

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    // Decimal number, no nan or inf
    function automatic bit is_number(input string text);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return position == text.len();
    endfunction

    // A NaN or an infinity minus itself is NaN, which equals nothing.
    function automatic bit is_finite(input real value);
        return value - value == 0.0;
    endfunction

endpackage

module pa_envelope
    import pa_envelope_text::*;
#(
    parameter string TABLES_PLUSARG = "tables",
    // With 0, an instance whose plusarg is absent stays off instead of stopping the run.
    parameter bit TABLES_REQUIRED = 1'b1,
    // Knee voltage of the output stack, an estimate
    parameter real KNEE_V = 0.6
) (
    input real in_i,
    input real in_q,
    input logic en,
    input logic [4:0] trim,
    input real vddpa,
    output real out_i,
    output real out_q,
    output real i_vddpa,
    output real i_vdd
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam int MAXIMUM_ROWS = 64;
    localparam int CODES = 32;
    localparam int COLUMNS = 4;
    localparam real DEGREE = 3.14159265358979323846 / 180.0;

    // Tables
    localparam int DRIVER = 0, STAGE = 1, IQ = 2;
    localparam int AMPLITUDE = 0, GAIN = 1, PHASE = 2, CURRENT = 3;
    localparam int CODE = 0, IQ_VDDPA = 1, IQ_VDD = 2;
    real table_value[3][MAXIMUM_ROWS][COLUMNS];
    int table_rows[3];

    // Conditions of the tables
    real vddpa_condition;
    real vdd_condition;
    int code_condition;
    bit tables_loaded = 1'b0;
    // A folder without driver.txt and stage.txt gives the quiescent currents alone.
    bit rf_tables = 1'b0;

    // Fields of one line
    string fields[COLUMNS + 1];
    int field_count;

    task automatic split_fields(input string text);
        int start = -1;
        field_count = 0;
        for (int position = 0; position <= text.len(); position++) begin
            if (position == text.len() || is_space(text[position])) begin
                if (start >= 0) begin
                    if (field_count < COLUMNS + 1) fields[field_count] = text.substr(start, position - 1);
                    field_count++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = position;
            end
        end
    endtask

    // One line of a file
    // Icarus 12 reads lines only into a vector, so every line goes through one.
    localparam int LINE_CHARACTERS = 512;

    task automatic read_line(input int file, input string path, input int number, output bit found,
                             output string text);
        logic [8 * LINE_CHARACTERS - 1:0] buffer;
        found = $fgets(buffer, file) > 0;
        text = string'(buffer);
        if (found && text.len() == LINE_CHARACTERS - 1 && text[text.len() - 1] != "\n")
            $fatal(1, "model: %s:%0d: a line longer than %0d characters", path, number, LINE_CHARACTERS - 2);
    endtask

    function automatic bit is_data_line();
        string first;
        if (field_count == 0) return 1'b0;
        first = fields[0];
        return first[0] != "#";
    endfunction

    task automatic parse_number(input string text, input string place, output real value);
        if (!is_number(text)) $fatal(1, "model: %s: '%s' is not a number", place, text);
        value = text.atoreal();
        if (!is_finite(value)) $fatal(1, "model: %s: '%s' is not a finite number", place, text);
    endtask

    // Rows of a table file
    task automatic read_rows(input string path, input int which, input string names, input int columns,
                             input int most);
        int file;
        int number = 0;
        bit found;
        string text;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: can't open %s", path);
        table_rows[which] = 0;
        read_line(file, path, number + 1, found, text);
        while (found) begin
            number++;
            split_fields(text);
            if (is_data_line()) begin
                if (field_count != columns)
                    $fatal(1, "model: %s:%0d: expected %0d numbers (%s), found %0d fields", path, number, columns,
                           names, field_count);
                if (table_rows[which] == most) $fatal(1, "model: %s:%0d: more than %0d rows", path, number, most);
                // Icarus 13 crashes on an array word as an output argument, so the value goes through a variable.
                for (int column = 0; column < columns; column++) begin
                    parse_number(fields[column], $sformatf("%s:%0d", path, number), value);
                    table_value[which][table_rows[which]][column] = value;
                end
                table_rows[which]++;
            end
            read_line(file, path, number + 1, found, text);
        end
        $fclose(file);
    endtask

    // Driver or stage table
    task automatic read_gain_table(input string path, input int which, input string names);
        read_rows(path, which, names, COLUMNS, MAXIMUM_ROWS);
        if (table_rows[which] < 2) $fatal(1, "model: %s: %0d rows, at least 2 needed", path, table_rows[which]);
        if (table_value[which][0][AMPLITUDE] < 0.0)
            $fatal(1, "model: %s: the first amplitude is negative (%g)", path, table_value[which][0][AMPLITUDE]);
        for (int row = 0; row < table_rows[which]; row++) begin
            if (row > 0 && table_value[which][row][AMPLITUDE] <= table_value[which][row - 1][AMPLITUDE])
                $fatal(1, "model: %s: data row %0d: the amplitude %g does not rise above %g", path, row + 1,
                       table_value[which][row][AMPLITUDE], table_value[which][row - 1][AMPLITUDE]);
            if (table_value[which][row][GAIN] <= 0.0)
                $fatal(1, "model: %s: data row %0d: the gain %g is not positive", path, row + 1,
                       table_value[which][row][GAIN]);
        end
    endtask

    // Quiescent currents
    task automatic read_iq(input string path);
        read_rows(path, IQ, "code vddpa_ma vdd_ma", 3, CODES);
        if (table_rows[IQ] != CODES) $fatal(1, "model: %s: %0d rows, exactly %0d needed", path, table_rows[IQ], CODES);
        for (int row = 0; row < CODES; row++)
            if (table_value[IQ][row][CODE] != row)
                $fatal(1, "model: %s: data row %0d holds code %g, codes must run 0 to %0d in order", path, row + 1,
                       table_value[IQ][row][CODE], CODES - 1);
    endtask

    task automatic read_conditions(input string path);
        int file;
        int number = 0;
        bit found;
        string text;
        string name;
        real value;
        bit seen_vddpa = 1'b0, seen_vdd = 1'b0, seen_code = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: can't open %s", path);
        read_line(file, path, number + 1, found, text);
        while (found) begin
            number++;
            split_fields(text);
            if (is_data_line()) begin
                if (field_count != 2)
                    $fatal(1, "model: %s:%0d: expected a name and a value, found %0d fields", path, number, field_count);
                name = fields[0];
                parse_number(fields[1], $sformatf("%s:%0d", path, number), value);
                if (name == "vddpa" && !seen_vddpa) begin
                    vddpa_condition = value;
                    seen_vddpa = 1'b1;
                end else if (name == "vdd" && !seen_vdd) begin
                    vdd_condition = value;
                    seen_vdd = 1'b1;
                end else if (name == "code" && !seen_code) begin
                    if (value != $floor(value) || value < 0 || value > CODES - 1)
                        $fatal(1, "model: %s:%0d: the code %g is not a whole number from 0 to %0d", path, number, value,
                               CODES - 1);
                    code_condition = $rtoi(value);
                    seen_code = 1'b1;
                end else begin
                    $fatal(1, "model: %s:%0d: '%s' is an unknown or repeated condition", path, number, name);
                end
            end
            read_line(file, path, number + 1, found, text);
        end
        $fclose(file);
        if (!seen_vddpa) $fatal(1, "model: %s: the condition vddpa is missing", path);
        if (!seen_vdd) $fatal(1, "model: %s: the condition vdd is missing", path);
        if (rf_tables && !seen_code) $fatal(1, "model: %s: the condition code is missing", path);
        if (!rf_tables && seen_code)
            $fatal(1, "model: %s: a code is given, but the folder holds no driver or stage table", path);
        if (vddpa_condition <= KNEE_V)
            $fatal(1, "model: %s: vddpa %g V must exceed the knee, %g V", path, vddpa_condition, KNEE_V);
        if (vdd_condition <= 0.0) $fatal(1, "model: %s: vdd %g V must be positive", path, vdd_condition);
    endtask

    function automatic bit present(input string path);
        int file;
        file = $fopen(path, "r");
        if (file == 0) return 1'b0;
        $fclose(file);
        return 1'b1;
    endfunction

    // Table folder
    initial begin
        string folder;
        bit driver_present, stage_present;
        if ($value$plusargs({TABLES_PLUSARG, "=%s"}, folder)) begin
            driver_present = present({folder, "/driver.txt"});
            stage_present = present({folder, "/stage.txt"});
            if (driver_present != stage_present)
                $fatal(1, "model: %s holds only one of driver.txt and stage.txt", folder);
            rf_tables = driver_present;
            if (rf_tables) begin
                read_gain_table({folder, "/driver.txt"}, DRIVER, "input_v gain phase_deg vdd_ma");
                read_gain_table({folder, "/stage.txt"}, STAGE, "gate_v gain phase_deg vddpa_ma");
            end
            read_iq({folder, "/iq.txt"});
            read_conditions({folder, "/conditions.txt"});
            tables_loaded = 1'b1;
            if (rf_tables)
                $display("model: +%s=%s: driver %0d rows, stage %0d rows, vddpa %g V, vdd %g V, code %0d",
                         TABLES_PLUSARG, folder, table_rows[DRIVER], table_rows[STAGE], vddpa_condition, vdd_condition,
                         code_condition);
            else
                $display("model: +%s=%s: quiescent currents alone, vddpa %g V, vdd %g V", TABLES_PLUSARG, folder,
                         vddpa_condition, vdd_condition);
        end else if (TABLES_REQUIRED) begin
            $fatal(1, "model: +%s=DIR is missing, the folder of the tables", TABLES_PLUSARG);
        end else begin
            $display("model: +%s not given, that instance stays off", TABLES_PLUSARG);
        end
    end

    // Table segment holding an amplitude
    function automatic int segment(input int which, input real amplitude);
        int low = 0;
        int high = table_rows[which] - 1;
        int middle;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_value[which][middle][AMPLITUDE] <= amplitude) low = middle;
            else high = middle;
        end
        return low;
    endfunction

    // Linear interpolation, held beyond both ends
    function automatic real interpolated(input int which, input int column, input real amplitude);
        int last = table_rows[which] - 1;
        int row;
        real fraction;
        if (amplitude <= table_value[which][0][AMPLITUDE]) return table_value[which][0][column];
        if (amplitude >= table_value[which][last][AMPLITUDE]) return table_value[which][last][column];
        row = segment(which, amplitude);
        fraction = (amplitude - table_value[which][row][AMPLITUDE])
            / (table_value[which][row + 1][AMPLITUDE] - table_value[which][row][AMPLITUDE]);
        return table_value[which][row][column] + fraction * (table_value[which][row + 1][column]
            - table_value[which][row][column]);
    endfunction

    // Gain, a limiter above the last row
    function automatic real gain_at(input int which, input real amplitude);
        int last = table_rows[which] - 1;
        if (amplitude > table_value[which][last][AMPLITUDE])
            return table_value[which][last][AMPLITUDE] * table_value[which][last][GAIN] / amplitude;
        return interpolated(which, GAIN, amplitude);
    endfunction

    // Current change from the first row
    function automatic real rf_current_ma(input int which, input real amplitude);
        return interpolated(which, CURRENT, amplitude) - table_value[which][0][CURRENT];
    endfunction

    function automatic real quiescent_ma(input int column, input int code);
        return table_value[IQ][code][column];
    endfunction

    // Parts of (re + j im) exp(j degrees)
    function automatic real rotated_re(input real re, input real im, input real degrees);
        return re * $cos(DEGREE * degrees) - im * $sin(DEGREE * degrees);
    endfunction

    function automatic real rotated_im(input real re, input real im, input real degrees);
        return re * $sin(DEGREE * degrees) + im * $cos(DEGREE * degrees);
    endfunction

    // Amplifier with its tables loaded and enabled
    task automatic amplify(input real x_i, input real x_q, input int code, input real supply, output real y_i,
                           output real y_q, output real vddpa_current, output real vdd_current);
        real drive, driver_gain, driver_phase;
        real gate_i, gate_q, gate;
        real scale;
        real stage_i, stage_q, stage, stage_gain, stage_phase;

        drive = $hypot(x_i, x_q);
        if (!rf_tables) begin
            // Quiescent currents alone
            if (drive != 0.0) $fatal(1, "model: the tables hold the quiescent currents alone, so the input must stay zero");
            y_i = 0.0;
            y_q = 0.0;
            vddpa_current = quiescent_ma(IQ_VDDPA, code) / 1000.0;
            vdd_current = quiescent_ma(IQ_VDD, code) / 1000.0;
        end else begin
            // Driver, g = x Gd(r) exp(j phid(r))
            driver_gain = gain_at(DRIVER, drive);
            driver_phase = interpolated(DRIVER, PHASE, drive);
            gate_i = driver_gain * rotated_re(x_i, x_q, driver_phase);
            gate_q = driver_gain * rotated_im(x_i, x_q, driver_phase);
            gate = $hypot(gate_i, gate_q);

            // Supply scale
            scale = (supply - KNEE_V) / (vddpa_condition - KNEE_V);

            if (scale > 0.0) begin
                // Output stage, y = s F(u) with u = g / s
                stage_i = gate_i / scale;
                stage_q = gate_q / scale;
                stage = gate / scale;
                stage_gain = gain_at(STAGE, stage);
                stage_phase = interpolated(STAGE, PHASE, stage);
                y_i = scale * stage_gain * rotated_re(stage_i, stage_q, stage_phase);
                y_q = scale * stage_gain * rotated_im(stage_i, stage_q, stage_phase);
                vddpa_current = (quiescent_ma(IQ_VDDPA, code) + scale * rf_current_ma(STAGE, stage)) / 1000.0;
            end else begin
                // Output stack below its knee
                y_i = 0.0;
                y_q = 0.0;
                vddpa_current = quiescent_ma(IQ_VDDPA, code) / 1000.0;
            end

            // The driver runs from VDD, whatever VDDPA does
            vdd_current = (quiescent_ma(IQ_VDD, code) + rf_current_ma(DRIVER, drive)) / 1000.0;
        end
    endtask

    // Envelope
    // The tables change only at time 0, before tables_loaded rises, so this block need not wake on them.
    always @* begin
        if (tables_loaded && en === 1'b1) begin
            amplify(in_i, in_q, int'(trim), vddpa, out_i, out_q, i_vddpa, i_vdd);
        end else begin
            out_i = 0.0;
            out_q = 0.0;
            i_vddpa = 0.0;
            i_vdd = 0.0;
        end
    end

endmodule
