// Coulisse output stage

`timescale 1ns / 10ps

module thermometer_count #(
    parameter int WIDTH = 7,
    parameter int COUNT_WIDTH = $clog2(WIDTH + 1)
) (
    input  logic [WIDTH-1:0]       thermometer,
    output logic [COUNT_WIDTH-1:0] count
);

    logic [WIDTH+1:0] padded;
    logic [WIDTH-1:0] corrected;

    // Pad with a virtual 1 below the lowest threshold and a 0 above the highest
    assign padded = {1'b0, thermometer, 1'b1};

    // Take a three-input majority at every bit
    // An isolated 1 among zeros or 0 among ones is removed. A bubble next to
    // the 1-0 transition is ambiguous and resolves to the count between its
    // two readings.
    always_comb begin
        for (int k = 0; k < WIDTH; k++)
            corrected[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
                         | (padded[k] & padded[k+2]);
    end

    // Count the ones
    always_comb begin
        count = '0;
        for (int k = 0; k < WIDTH; k++)
            count = count + COUNT_WIDTH'(corrected[k]);
    end

endmodule

module output_stage (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  coarse,
    input  logic [14:0] fine,
    output logic [5:0]  code
);

    logic [6:0]  coarse_held;
    logic [14:0] fine_held;
    logic [2:0]  coarse_count;
    logic [3:0]  fine_count;
    logic [6:0]  sum;
    logic [5:0]  code_next;

    // Register the coarse thermometer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            coarse_held <= '0;
        else
            coarse_held <= coarse;
    end

    // Register the fine thermometer half a cycle later
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fine_held <= '0;
        else
            fine_held <= fine;
    end

    // Correct bubbles and count
    thermometer_count #(.WIDTH(7)) coarse_counter (
        .thermometer(coarse_held),
        .count(coarse_count)
    );

    thermometer_count #(.WIDTH(15)) fine_counter (
        .thermometer(fine_held),
        .count(fine_count)
    );

    // Form clamp(8C + F - 4, 0, 63)
    assign sum = {coarse_count, 3'b000} + {3'b000, fine_count};

    always_comb begin
        if (sum < 7'd4)
            code_next = 6'd0;
        else if (sum > 7'd67)
            code_next = 6'd63;
        else
            code_next = 6'(sum - 7'd4);
    end

    // Register the code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= code_next;
    end

endmodule
