// Output stage testbench

`timescale 1ns / 1ps

module output_stage_tb;

    localparam int MAX_VECTORS = 256;

    logic        clk = 1'b1;
    logic        rst_n;
    logic [6:0]  coarse = '0;
    logic [14:0] fine = '0;
    wire  [5:0]  code;

    logic [6:0]  coarse_vectors [MAX_VECTORS];
    logic [14:0] fine_vectors [MAX_VECTORS];
    int          expected_codes [MAX_VECTORS];
    int          vector_count = 0;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit watching = 1'b0;

    output_stage dut (
        .clk(clk),
        .rst_n(rst_n),
        .coarse(coarse),
        .fine(fine),
        .code(code)
    );

    // Run a 50 MHz clock that falls (samples) at 10 ns, 30 ns, ...
    always #10 clk = ~clk;

    // Count unknown outputs once reset has been asserted
    always @(code)
        if (watching && $isunknown(code)) begin
            unknown_outputs++;
            $display("FAIL at %0t ns: unknown code %b", $time, code);
        end

    function automatic logic [14:0] thermometer(input int ones);
        thermometer = '0;
        for (int k = 0; k < ones; k++)
            thermometer[k] = 1'b1;
    endfunction

    function automatic int clamp_code(input int value);
        if (value < 0)
            return 0;
        if (value > 63)
            return 63;
        return value;
    endfunction

    task automatic add_vector(input logic [6:0] coarse_bits, input logic [14:0] fine_bits,
                              input int expected);
        coarse_vectors[vector_count] = coarse_bits;
        fine_vectors[vector_count] = fine_bits;
        expected_codes[vector_count] = expected;
        vector_count++;
    endtask

    task automatic check_code(input int index);
        checks++;
        if ($isunknown(code) || code != expected_codes[index]) begin
            failures++;
            $display("FAIL at %0t ns: coarse %b fine %b gave %0d, expected %0d", $time,
                     coarse_vectors[index], fine_vectors[index], code, expected_codes[index]);
        end
    endtask

    // Convert vectors first..last back to back
    // Each word changes when its latches set, coarse 2 ns and fine 12 ns after
    // the sampling edge, and holds until the next decision. The code is read
    // 35 ns after the sampling edge, while the next conversion is in flight.
    task automatic run_vectors(input int first, input int last);
        for (int n = first; n <= last + 1; n++) begin
            @(negedge clk);
            #2;
            if (n <= last)
                coarse = coarse_vectors[n];
            #10;
            if (n <= last)
                fine = fine_vectors[n];
            #3;
            if (n > first)
                check_code(n - 1);
        end
    endtask

    int ideal_last;
    int bubble_first;
    int bubble_last;
    int failures_before;

    initial begin
        // Build ideal thermometers for every C and F
        for (int c = 0; c < 8; c++)
            for (int f = 0; f < 16; f++)
                add_vector(thermometer(c), thermometer(f), clamp_code(8 * c + f - 4));
        ideal_last = vector_count - 1;

        // Build single bubbles, with the code a plain count would give in the comment
        bubble_first = vector_count;
        add_vector(7'b1000011, thermometer(8), 20);             // 28
        add_vector(7'b0111101, thermometer(8), 52);             // 44
        add_vector(7'b1000000, thermometer(10), 6);             // 14
        add_vector(7'b1111110, thermometer(4), 56);             // 48
        add_vector(thermometer(3), 15'b100000011111111, 28);    // 29
        add_vector(thermometer(3), 15'b000000011111110, 28);    // 27
        add_vector(thermometer(4), 15'b111111111111011, 43);    // 42
        add_vector(thermometer(5), 15'b000100000000111, 39);    // 40
        add_vector(7'b0100011, 15'b001000000111111, 18);        // 27
        add_vector(7'b0001011, thermometer(4), 24);             // 24, next to the transition
        add_vector(thermometer(1), 15'b000000001011111, 10);    // 10, next to the transition
        bubble_last = vector_count - 1;

        // Assert reset from an unknown level
        #1 rst_n = 1'b0;
        watching = 1'b1;
        #1;
        checks++;
        if (code !== 6'd0) begin
            failures++;
            $display("FAIL at %0t ns: code %b in reset, expected 0", $time, code);
        end
        #40 rst_n = 1'b1;
        $display("reset from power-up: checked");

        failures_before = failures;
        run_vectors(0, ideal_last);
        $display("ideal thermometers: %0d vectors, %0d failures", ideal_last + 1,
                 failures - failures_before);

        failures_before = failures;
        run_vectors(bubble_first, bubble_last);
        $display("single bubbles: %0d vectors, %0d failures", bubble_last - bubble_first + 1,
                 failures - failures_before);

        // Assert reset between clock edges while a full-scale code is held
        failures_before = failures;
        coarse = thermometer(7);
        fine = thermometer(15);
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b0;
        #0.5;
        checks++;
        if (code !== 6'd0) begin
            failures++;
            $display("FAIL at %0t ns: code %b after asynchronous reset, expected 0", $time, code);
        end

        // Keep clocking in reset, then release between edges
        repeat (2) @(posedge clk);
        #1;
        checks++;
        if (code !== 6'd0) begin
            failures++;
            $display("FAIL at %0t ns: code %b while held in reset, expected 0", $time, code);
        end
        #4 rst_n = 1'b1;

        // Convert again after the release
        run_vectors(0, 15);
        $display("reset between edges: %0d failures", failures - failures_before);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
