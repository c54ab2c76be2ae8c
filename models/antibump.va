// Antibump squaring cell, behavioural model
//
// IOUT sinks Ib / (1 + (s / 4) sech^2(kappa x / (2 UT))) with x = a (V(INP) - V(INN) - offset)
// (Design of Micropower Microphone and Speech Detection Circuits, eq. 3.43) and Ib = tail I(IBIAS).
// VDD draws supply I(IBIAS) for the bias and the gain stage, and the antibump's middle current
// Ib - I(IOUT). IBIAS is held at vbias above VSS, and a current drawn out of it turns the model
// off. The parameters are fitted at tt by scripts/fit_model.py into models/antibump.mod, and
// temperature enters only through $vt.
//
// Not modelled: the supply, input common-mode and output limits. Outside a supply of 3.0 V to
// 3.6 V, a common mode of 1.2 V to 1.7 V or IOUT from 1.2 V to VDD the cell is not specified, and
// this model goes on as inside. Nor are the output conductance, the IBIAS pin voltage's change with
// current, noise, mismatch or the cell's dynamics.

`include "constants.vams"
`include "disciplines.vams"

module antibump(VDD, VSS, INP, INN, IBIAS, IOUT);
    inout VDD, VSS, INP, INN, IBIAS, IOUT;
    electrical VDD, VSS, INP, INN, IBIAS, IOUT;
    branch (IBIAS, VSS) bias;

    parameter real a = 2.5 from (0:inf);
    parameter real s = 64 from (0:inf);
    parameter real kappa = 0.5 from (0:1];
    parameter real offset = 0;
    parameter real tail = 1 from (0:inf);
    parameter real supply = 2 from [0:inf);
    parameter real vbias = 0.7 from [0:inf);

    (*desc="gain stage output", units="V"*) real x;
    real ibias, ib, u, sech2, isum;

    analog begin
        V(bias) <+ vbias;
        ibias = max(I(bias), 0);
        ib = tail * ibias;

        // Gain stage and antibump
        x = a * (V(INP, INN) - offset);
        // Clamp the argument so that exp cannot overflow far outside the input range
        u = min(max(kappa * x / (2 * $vt), -40), 40);
        sech2 = 4 / pow(exp(u) + exp(-u), 2);
        isum = ib / (1 + s / 4 * sech2);

        // Output and supply
        I(IOUT, VSS) <+ isum;
        I(VDD, VSS) <+ supply * ibias + ib - isum;
    end
endmodule
