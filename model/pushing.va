// Supply pushing of the synthesizer VCO

`include "constants.vams"
`include "disciplines.vams"

module ldo_pushing(VOUT, GND, DEV);
    inout VOUT, GND, DEV;
    electrical VOUT, GND, DEV;
    electrical mean;

    // Placeholder gain until the system team gives the VCO's pushing.
    parameter real kpush = 1e6;
    parameter real fmean = 1e3 from (0:inf);

    analog begin
        // slow mean of VOUT, so only ripple moves the carrier
        I(mean) <+ V(mean) - V(VOUT, GND) + ddt(V(mean)) / (`M_TWO_PI * fmean);

        // deviation in Hz, one volt a hertz
        V(DEV, GND) <+ kpush * (V(VOUT, GND) - V(mean));
    end
endmodule
