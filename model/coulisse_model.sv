// Coulisse real-number model

`timescale 1ns / 10ps

module coulisse_model (
    input  logic        coarse_clock,
    input  logic        fine_clock,
    input  real         input_lsb,
    input  real         normal_draw,
    input  real         coarse_threshold_lsb [1:7],
    input  real         dac_level_lsb [0:7],
    input  real         residue_gain [0:7],
    input  real         residue_offset_mv [0:7],
    input  real         fine_threshold_mv [0:14],
    input  real         noise_mv,
    output logic [6:0]  coarse,
    output logic [14:0] fine
);

    localparam real LSB_MV = 15.625;

    real sampled_lsb;
    int  coarse_count;
    real residue_output_mv;

    // Sample the input with its noise and fire the coarse flash
    always @(posedge coarse_clock) begin
        sampled_lsb = input_lsb + normal_draw * noise_mv / LSB_MV;
        coarse_count = 0;
        for (int k = 1; k <= 7; k++) begin
            coarse[k-1] = sampled_lsb > coarse_threshold_lsb[k];
            coarse_count += int'(coarse[k-1]);
        end
    end

    // Amplify the residue of the selected segment
    // Gain and offset are those measured at the fine decision instant, so the DAC's
    // settling error is already inside them.
    always @(posedge fine_clock) begin
        residue_output_mv = residue_gain[coarse_count]
                            * (sampled_lsb - dac_level_lsb[coarse_count]) * LSB_MV
                            + residue_offset_mv[coarse_count];

        // Fire the fine flash
        for (int j = 0; j < 15; j++)
            fine[j] = residue_output_mv > fine_threshold_mv[j];
    end

endmodule
