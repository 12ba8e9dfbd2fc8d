// Real-number model of the bias generator: reference currents and vcm, scaled with temperature.

`timescale 1ns / 1fs

module scofab_bias_model #(
    parameter real VCM = 0.85,      // V
    parameter real IBT = 10e-6,     // temperature-compensated reference, A
    parameter real IBN = 10e-6,     // constant-gm reference, A
    parameter real TC_BT = 0.0,     // 1/degC
    parameter real TC_BN = 0.0,     // 1/degC
    parameter real T_FIT = 27.0     // degC
) (
    input  logic en,
    input  real  temperature,
    output real  vcm,
    output real  ibt,
    output real  ibn
);

    always @* begin
        vcm = en ? VCM : 0.0;
        ibt = en ? IBT * (1.0 + TC_BT * (temperature - T_FIT)) : 0.0;
        ibn = en ? IBN * (1.0 + TC_BN * (temperature - T_FIT)) : 0.0;
    end

endmodule
