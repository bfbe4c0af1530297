// Behavioural model of the smidge-bias current reference, parameters from block simulations.
`include "disciplines.vams"

module smidge_bias(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, IOUT1, IOUT2);
    inout VDD, VSS, IOUT1, IOUT2;
    input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, IOUT1, IOUT2;

    // CORE
    parameter real i0 = 54e-9 from (0:inf);      // Iref at 27 C and 1.8 V
    parameter real a1 = 0;                       // 1/C
    parameter real a2 = 0;                       // 1/C^2
    parameter real s = 0;                        // 1/V

    // DAC
    parameter real gain = 2 from (0:inf);        // IDAC at code 32 over Iref
    parameter real wf = 48 from (0:inf);         // fixed units
    parameter real w0 = 1 from [0:inf);
    parameter real w1 = 2 from [0:inf);
    parameter real w2 = 4 from [0:inf);
    parameter real w3 = 8 from [0:inf);
    parameter real w4 = 16 from [0:inf);
    parameter real w5 = 32 from [0:inf);
    parameter real vtrip = 0.6 from (0:inf);     // input inverters' trip point
    parameter real vs = 0.02 from (0:inf);       // width of the switch

    // SINK
    parameter real r1 = 1 from (0:inf);          // IOUT1 over IDAC at 1 V
    parameter real r2 = 1 from (0:inf);
    parameter real g = 0;                        // 1/V, output conductance over current
    parameter real vk = 0.05 from (0:inf);       // knee of the turn-off

    // SUPPLY
    parameter real iq0 = 480e-9 from [0:inf);    // without the output currents
    parameter real q1 = 0;                       // 1/C

    real dt, b0, b1, b2, b3, b4, b5, code, idac;

    analog begin
        dt = $temperature - 273.15 - 27;

        // TRIM SWITCHES
        // tanh, not cross or transition, which OpenVAF compiles but does not run
        b0 = (1 + tanh((V(TRIM0, VSS) - vtrip) / vs)) / 2;
        b1 = (1 + tanh((V(TRIM1, VSS) - vtrip) / vs)) / 2;
        b2 = (1 + tanh((V(TRIM2, VSS) - vtrip) / vs)) / 2;
        b3 = (1 + tanh((V(TRIM3, VSS) - vtrip) / vs)) / 2;
        b4 = (1 + tanh((V(TRIM4, VSS) - vtrip) / vs)) / 2;
        b5 = (1 + tanh((V(TRIM5, VSS) - vtrip) / vs)) / 2;
        code = wf + w0*b0 + w1*b1 + w2*b2 + w3*b3 + w4*b4 + w5*b5;

        // CORE AND DAC
        idac = i0 * gain * (1 + a1*dt + a2*dt*dt) * (1 + s*(V(VDD, VSS) - 1.8)) * code / (wf + w5);

        // OUTPUTS
        I(IOUT1, VSS) <+ idac * r1 * (1 + g*(V(IOUT1, VSS) - 1.0)) * tanh(V(IOUT1, VSS) / vk);
        I(IOUT2, VSS) <+ idac * r2 * (1 + g*(V(IOUT2, VSS) - 1.0)) * tanh(V(IOUT2, VSS) / vk);

        // SUPPLY
        I(VDD, VSS) <+ iq0 * (1 + q1*dt);
    end
endmodule
