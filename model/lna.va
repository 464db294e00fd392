// ============================================================================
// lna.va  behavioural model of the band-switched LNA
// ============================================================================
`include "disciplines.vams"

module lna_model(rfin, rfout, band, vdd, vss);
    inout rfin, rfout, band, vdd, vss;
    electrical rfin, rfout, band, vdd, vss, tank;
    branch (tank, vss) coil;

    // input
    parameter real gin     = 20m     from [0:inf);
    parameter real cin     = 0       from [0:inf);

    // transconductance of each setting
    parameter real g1_low  = 10m;
    parameter real g1_high = 10m;
    parameter real g3_low  = 0;
    parameter real g3_high = 0;

    // tank
    parameter real l       = 0.72n   from (0:inf);
    parameter real r_low   = 200     from (0:inf);
    parameter real r_high  = 200     from (0:inf);
    parameter real c_low   = 1.2p    from (0:inf);
    parameter real c_high  = 1.0p    from (0:inf);

    // output
    parameter real rout    = 50      from (0:inf);

    // band blend around VDD/2
    parameter real vblend  = 20m     from (0:inf);

    real w, g1, g3, r, c, v;

    analog begin
        // setting, 0 lower and 1 upper
        w  = 0.5 * (1 + tanh((V(band, vss) - 0.5 * V(vdd, vss)) / vblend));
        g1 = g1_low + w * (g1_high - g1_low);
        g3 = g3_low + w * (g3_high - g3_low);
        r  = r_low  + w * (r_high  - r_low);
        c  = c_low  + w * (c_high  - c_low);

        // input admittance
        v = V(rfin, vss);
        I(rfin, vss) <+ gin * v + cin * ddt(v);

        // cubic transconductance into a parallel RLC tank
        I(tank, vss) <+ g1 * v + g3 * v * v * v;
        I(tank, vss) <+ V(tank, vss) / r + c * ddt(V(tank, vss));
        V(coil) <+ l * ddt(I(coil));

        // buffer, the tank voltage behind rout
        I(rfout, vss) <+ (V(rfout, vss) - V(tank, vss)) / rout;
    end
endmodule
