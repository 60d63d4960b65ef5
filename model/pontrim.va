`include "disciplines.vams"
`include "constants.vams"

module pontrim_model(inp, inn, outp, outn, vcmref, short, round, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0);
    input inp, inn, vcmref, short, round, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    inout outp, outn;
    electrical inp, inn, outp, outn, vcmref, short, round;
    electrical trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical drive;

    // amplifier
    parameter real gm = 380e-6 from (0:inf);
    parameter real rout = 4e6 from (0:inf);
    parameter real cout = 0.2e-12 from [0:inf);
    parameter real pole2 = 200e6 from (0:inf);
    parameter real gcm = 1e-3 from [0:inf);

    // input-referred offset and trim, a higher code raises outp
    parameter real offset = 0;
    parameter real step = 170e-6;
    parameter real weight7 = 128;
    parameter real weight6 = 64;
    parameter real weight5 = 32;
    parameter real weight4 = 16;
    parameter real weight3 = 8;
    parameter real weight2 = 4;
    parameter real weight1 = 2;
    parameter real weight0 = 1;

    // logic inputs and output short
    parameter real vth = 0.6;
    parameter real vsoft = 10e-3 from (0:inf);
    parameter real rshort = 1e3 from (0:inf);

    real code, trim, vin, vcm;

    analog function real level;
        input v, threshold, soft;
        real v, threshold, soft;
        level = 0.5*(1 + tanh((v - threshold)/soft));
    endfunction

    analog begin
        code = weight7*level(V(trim7), vth, vsoft) + weight6*level(V(trim6), vth, vsoft)
             + weight5*level(V(trim5), vth, vsoft) + weight4*level(V(trim4), vth, vsoft)
             + weight3*level(V(trim3), vth, vsoft) + weight2*level(V(trim2), vth, vsoft)
             + weight1*level(V(trim1), vth, vsoft) + weight0*level(V(trim0), vth, vsoft);

        // the half-step cell lowers outp by half a step while round is high
        trim = step*(code - 128 - 0.5*level(V(round), vth, vsoft));
        vin = V(inp, inn) + offset + trim;

        // second pole, drive follows vin across a one-ohm node
        I(drive) <+ V(drive) - vin;
        I(drive) <+ ddt(V(drive))/(`M_TWO_PI*pole2);

        // each output carries half the differential current
        vcm = (V(outp) + V(outn))/2 - V(vcmref);
        I(outp) <+ -gm/2*V(drive) + (V(outp) - V(vcmref))/rout + gcm*vcm + ddt(cout*V(outp));
        I(outn) <+ gm/2*V(drive) + (V(outn) - V(vcmref))/rout + gcm*vcm + ddt(cout*V(outn));

        I(outp, outn) <+ level(V(short), vth, vsoft)*V(outp, outn)/rshort;
    end
endmodule
