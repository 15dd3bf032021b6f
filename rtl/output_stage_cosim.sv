// Output stage for d_cosim

// Resolve to 10 ps: ngspice can take back a rejected analog step after the shim has
// advanced Icarus, and a step back within one tick is not an error.
`timescale 1ns / 10ps

// Give ngspice's d_cosim one input and one output vector, because Verilator's
// vlnggen reorders ports. d_cosim maps the first node of each bracketed list
// to the most significant bit, so the instance lists the nodes as
//   inputs  [clk rst_n coarse6 .. coarse0 fine14 .. fine0]
//   outputs [code5 .. code0]
// which gives
//   d_in[23]    clk
//   d_in[22]    rst_n
//   d_in[21:15] coarse[6:0]
//   d_in[14:0]  fine[14:0]
//   d_out[5:0]  code[5:0]
module output_stage_cosim (
    input  wire [23:0] d_in,
    output wire [5:0]  d_out
);

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    // Hold the last known clk and rst_n level while adc_bridge reports X
    // An edge through the bridge's undefined band reads 0-x-1, which Verilog
    // counts as two rising edges and would clock the code twice.
    always @(d_in[23])
        if (d_in[23] === 1'b0 || d_in[23] === 1'b1)
            clk = d_in[23];

    always @(d_in[22])
        if (d_in[22] === 1'b0 || d_in[22] === 1'b1)
            rst_n = d_in[22];

    // Report each conversion as it is registered, so that a long run shows its progress
    int conversions = 0;
    always @(posedge clk) begin
        conversions = conversions + 1;
        $display("conversion %0d registered", conversions);
        $fflush;
    end

    output_stage stage (
        .clk(clk),
        .rst_n(rst_n),
        .coarse(d_in[21:15]),
        .fine(d_in[14:0]),
        .code(d_out)
    );

endmodule
