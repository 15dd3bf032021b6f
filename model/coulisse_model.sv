// Coulisse real-number model

`timescale 1ns / 10ps

module coulisse_model (
    input  logic        coarse_clock,
    input  logic        fine_clock,
    input  real         input_lsb,
    input  real         normal_draw,
    input  real         coarse_threshold_lsb [1:7],
    input  real         dac_level_lsb [0:7],
    input  real         fine_threshold_mv [0:14],
    input  real         residue_gain,
    input  real         dac_tau_ns,
    input  real         dac_settle_ns,
    input  real         noise_mv,
    output logic [6:0]  coarse,
    output logic [14:0] fine
);

    localparam real LSB_MV = 15.625;

    real sampled_lsb;
    int  coarse_count;
    real level_lsb;
    real dac_lsb;
    real residue_lsb;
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

    // Let the DAC node settle from the input towards the coarse level
    // The DAC node starts from the input rather than from the last level, so a
    // short settling time shrinks the residue instead of carrying over history.
    always @(posedge fine_clock) begin
        level_lsb = dac_level_lsb[coarse_count];
        dac_lsb = level_lsb + (sampled_lsb - level_lsb) * $exp(-dac_settle_ns / dac_tau_ns);
        residue_lsb = sampled_lsb - dac_lsb;
        residue_output_mv = residue_gain * residue_lsb * LSB_MV;

        // Fire the fine flash on the amplified residue
        for (int j = 0; j < 15; j++)
            fine[j] = residue_output_mv > fine_threshold_mv[j];
    end

endmodule
