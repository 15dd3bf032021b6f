// Coulisse model testbench

`timescale 1ns / 10ps

module model_tb;

    localparam int  PARAMETER_COUNT = 47;
    localparam int  WARMUP_CONVERSIONS = 2;
    localparam int  MAX_CONVERSIONS = 1 << 20;
    localparam real RAMP_START_LSB = -32.5;
    localparam real RAMP_STOP_LSB = 32.5;
    localparam real SINE_DBFS = -0.5;
    localparam real SINE_PHASE = 0.1;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        coarse_clock = 1'b0;
    logic        fine_clock = 1'b0;
    real         input_lsb = 0.0;
    real         normal_draw = 0.0;
    wire  [6:0]  coarse;
    wire  [14:0] fine;
    wire  [5:0]  code;

    real coarse_threshold_lsb [1:7];
    real dac_level_lsb [0:7];
    real residue_gain [0:7];
    real residue_offset_mv [0:7];
    real fine_threshold_mv [0:14];
    real noise_mv;

    string parameter_names [PARAMETER_COUNT];
    real   parameter_values [PARAMETER_COUNT];
    bit    parameter_given [PARAMETER_COUNT];

    string mode;
    string parameter_path;
    string output_path;
    string steps_path;
    int    seed = 1;
    int    points;
    int    sine_bin;
    real   inputs [$];
    int    output_file;

    coulisse_model model (
        .coarse_clock(coarse_clock),
        .fine_clock(fine_clock),
        .input_lsb(input_lsb),
        .normal_draw(normal_draw),
        .coarse_threshold_lsb(coarse_threshold_lsb),
        .dac_level_lsb(dac_level_lsb),
        .residue_gain(residue_gain),
        .residue_offset_mv(residue_offset_mv),
        .fine_threshold_mv(fine_threshold_mv),
        .noise_mv(noise_mv),
        .coarse(coarse),
        .fine(fine)
    );

    output_stage stage (
        .clk(clk),
        .rst_n(rst_n),
        .coarse(coarse),
        .fine(fine),
        .code(code)
    );

    // Run a 50 MHz clock that falls (samples) at 10 ns, 30 ns, ...
    always #10 clk = ~clk;

    // Compare with character codes, because Icarus reads "\r" as a plain r
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trim(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text[first]))
            first++;
        while (last >= first && is_space(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // Drop a comment from # to the end of the line
    function automatic string strip_comment(input string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] == "#") begin
                if (i == 0)
                    return "";
                return text.substr(0, i - 1);
            end
        return text;
    endfunction

    // Accept a plain decimal number with an optional exponent and nothing else
    // $sscanf alone takes the leading number of "1.5x" and drops the rest.
    function automatic bit is_number(input string text);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            digits++;
            position++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                digits++;
                position++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                exponent_digits++;
                position++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic real to_real(input string text);
        real value;
        void'($sscanf(text, "%f", value));
        return value;
    endfunction

    // Name every parameter the file must give
    task automatic name_parameters;
        for (int k = 1; k <= 7; k++)
            parameter_names[k - 1] = $sformatf("coarse_threshold_lsb_%0d", k);
        for (int j = 0; j < 15; j++)
            parameter_names[7 + j] = $sformatf("fine_threshold_mv_%0d", j);
        for (int c = 0; c < 8; c++) begin
            parameter_names[22 + c] = $sformatf("dac_level_lsb_%0d", c);
            parameter_names[30 + c] = $sformatf("residue_gain_%0d", c);
            parameter_names[38 + c] = $sformatf("residue_offset_mv_%0d", c);
        end
        parameter_names[46] = "noise_mv";
    endtask

    // Read name = value lines, refusing anything unknown, repeated, missing or not a number
    task automatic load_parameters(input string path);
        int file;
        int line_number = 0;
        string line;
        string text;
        string name;
        string value_text;
        int equals;
        int index;

        name_parameters();
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open parameter file %s", path);

        while ($fgets(line, file)) begin
            line_number++;
            text = trim(strip_comment(line));
            if (text.len() == 0)
                continue;

            equals = -1;
            for (int i = 0; i < text.len() && equals < 0; i++)
                if (text[i] == "=")
                    equals = i;
            if (equals <= 0 || equals == text.len() - 1)
                $fatal(1, "model_tb: %s:%0d: expected name = value: %s", path, line_number, text);
            name = trim(text.substr(0, equals - 1));
            value_text = trim(text.substr(equals + 1, text.len() - 1));

            index = -1;
            for (int k = 0; k < PARAMETER_COUNT; k++)
                if (parameter_names[k] == name)
                    index = k;
            if (index < 0)
                $fatal(1, "model_tb: %s:%0d: unknown parameter %s", path, line_number, name);
            if (parameter_given[index])
                $fatal(1, "model_tb: %s:%0d: parameter %s given twice", path, line_number, name);
            if (!is_number(value_text))
                $fatal(1, "model_tb: %s:%0d: %s is not a number: %s", path, line_number, name,
                       value_text);
            parameter_values[index] = to_real(value_text);
            if (parameter_values[index] != parameter_values[index]
                || parameter_values[index] > 1.0e30 || parameter_values[index] < -1.0e30)
                $fatal(1, "model_tb: %s:%0d: %s is not a finite number: %s", path, line_number,
                       name, value_text);
            parameter_given[index] = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (!parameter_given[k])
                $fatal(1, "model_tb: %s: parameter %s is missing", path, parameter_names[k]);

        // Hand the values to the model
        for (int k = 1; k <= 7; k++)
            coarse_threshold_lsb[k] = parameter_values[k - 1];
        for (int j = 0; j < 15; j++)
            fine_threshold_mv[j] = parameter_values[7 + j];
        for (int c = 0; c < 8; c++) begin
            dac_level_lsb[c] = parameter_values[22 + c];
            residue_gain[c] = parameter_values[30 + c];
            residue_offset_mv[c] = parameter_values[38 + c];
        end
        noise_mv = parameter_values[46];

        if (noise_mv < 0.0)
            $fatal(1, "model_tb: %s: noise_mv must not be negative", path);
    endtask

    function automatic int greatest_divisor(input int a, input int b);
        while (b != 0) begin
            int remainder = a % b;
            a = b;
            b = remainder;
        end
        return a;
    endfunction

    // Build a coherent sine near Nyquist
    task automatic make_sine;
        real amplitude_lsb;
        if (!$value$plusargs("points=%d", points))
            points = 4096;
        if (!$value$plusargs("bin=%d", sine_bin))
            sine_bin = points / 2 - 9;
        if (points < 16 || points > MAX_CONVERSIONS)
            $fatal(1, "model_tb: sine points %0d out of range", points);
        if (sine_bin < 1 || 2 * sine_bin >= points || greatest_divisor(points, sine_bin) != 1)
            $fatal(1, "model_tb: bin %0d gives no coherent sine in %0d points", sine_bin, points);

        // Start off zero phase, so no sample lands exactly on the mid-scale transition
        amplitude_lsb = 32.0 * $pow(10.0, SINE_DBFS / 20.0);
        for (int i = 0; i < points; i++)
            inputs.push_back(amplitude_lsb
                             * $sin(2.0 * 3.14159265358979 * sine_bin * i / points + SINE_PHASE));
    endtask

    // Build a slow ramp a little wider than full scale
    // Place the inputs at the middle of each ramp step, so none lands exactly on a transition.
    task automatic make_ramp;
        if (!$value$plusargs("points=%d", points))
            points = 4096;
        if (points < 64 || points > MAX_CONVERSIONS)
            $fatal(1, "model_tb: ramp points %0d out of range", points);
        for (int i = 0; i < points; i++)
            inputs.push_back(RAMP_START_LSB + (RAMP_STOP_LSB - RAMP_START_LSB) * (i + 0.5) / points);
    endtask

    // Read one input in LSB per line
    task automatic read_steps;
        int file;
        int line_number = 0;
        string line;
        string text;

        if (!$value$plusargs("steps=%s", steps_path))
            $fatal(1, "model_tb: steps mode needs +steps=FILE");
        file = $fopen(steps_path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open steps file %s", steps_path);
        while ($fgets(line, file)) begin
            line_number++;
            text = trim(strip_comment(line));
            if (text.len() == 0)
                continue;
            if (!is_number(text))
                $fatal(1, "model_tb: %s:%0d: not a number: %s", steps_path, line_number, text);
            if (inputs.size() >= MAX_CONVERSIONS)
                $fatal(1, "model_tb: %s: more than %0d steps", steps_path, MAX_CONVERSIONS);
            inputs.push_back(to_real(text));
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "model_tb: %s holds no steps", steps_path);
    endtask

    // Convert every input back to back, writing each code once it is registered
    // A conversion samples at the falling edge, its coarse word is set 2 ns
    // later and its fine word 12 ns later, and its code is read 35 ns after
    // sampling, while the next conversion is in flight.
    task automatic convert_all;
        int total = inputs.size() + WARMUP_CONVERSIONS;
        real warmup_input = inputs[0];

        repeat (WARMUP_CONVERSIONS)
            inputs.push_front(warmup_input);

        for (int n = 0; n <= total; n++) begin
            @(negedge clk);
            if (n < total) begin
                input_lsb = inputs[n];
                normal_draw = $dist_normal(seed, 0, 1000000) / 1.0e6;
                #2 coarse_clock = 1'b1;
                #1 coarse_clock = 1'b0;
                #9 fine_clock = 1'b1;
                #1 fine_clock = 1'b0;
                #2;
            end else begin
                #15;
            end

            if (n > WARMUP_CONVERSIONS) begin
                if ($isunknown(code))
                    $fatal(1, "model_tb: unknown code %b for conversion %0d", code, n - 1);
                $fdisplay(output_file, "%0d %.6f %0d", n - 1 - WARMUP_CONVERSIONS, inputs[n - 1],
                          code);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("params=%s", parameter_path))
            $fatal(1, "model_tb: no +params=FILE");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode=sine|ramp|steps");
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "model_tb: no +out=FILE");
        void'($value$plusargs("seed=%d", seed));

        load_parameters(parameter_path);
        if (mode == "sine")
            make_sine();
        else if (mode == "ramp")
            make_ramp();
        else if (mode == "steps")
            read_steps();
        else
            $fatal(1, "model_tb: unknown mode %s", mode);

        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "model_tb: cannot write %s", output_path);
        $fdisplay(output_file, "# index input_lsb code");

        // Release reset between edges, before the first sampling edge
        #5 rst_n = 1'b1;
        convert_all();

        $fclose(output_file);
        $display("model_tb: %s, %0d conversions written to %s", mode,
                 inputs.size() - WARMUP_CONVERSIONS, output_path);
        $finish;
    end

endmodule
