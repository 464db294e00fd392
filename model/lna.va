// ============================================================================
// lna.va  behavioural model of the band-switched LNA
// ============================================================================
// A band-switched resonant transconductance with a cubic term:
//
//   input       i(rfin)  = gin v + cin dv/dt                 (matches S11)
//   core        i(tank)  = g1 v + g3 v^3,  v = V(rfin)       (gain, compression)
//   tank        1/R v_t + C dv_t/dt + 1/L integral(v_t)      (parallel RLC)
//   buffer      EMF v_t behind rout at rfout                 (matches S22)
//
// The band pin selects g1, g3, R and C together, blended smoothly around
// VDD/2 over a few tens of millivolts. The blend is static in use. The
// inductor is a branch with a voltage contribution, so the model has no
// idt(). Every parameter is fitted per setting and corner by the model
// bench from the transistors' AC and single-tone compression sweeps.
`include "disciplines.vams"

module lna_model(rfin, rfout, band, vdd, vss);
    inout rfin, rfout, band, vdd, vss;
    electrical rfin, rfout, band, vdd, vss, tank;
    branch (tank, vss) coil;

    // input, both settings
    parameter real gin     = 20m     from [0:inf);
    parameter real cin     = 0       from [0:inf);
    // transconductance, lower and upper setting
    parameter real g1_low  = 10m;
    parameter real g1_high = 10m;
    parameter real g3_low  = 0;
    parameter real g3_high = 0;
    // tank: one coil, the loss and capacitance of each setting
    parameter real l       = 0.72n   from (0:inf);
    parameter real r_low   = 200     from (0:inf);
    parameter real r_high  = 200     from (0:inf);
    parameter real c_low   = 1.2p    from (0:inf);
    parameter real c_high  = 1.0p    from (0:inf);
    // output
    parameter real rout    = 50      from (0:inf);
    // width of the band blend around VDD/2
    parameter real vblend  = 20m     from (0:inf);

    real w, g1, g3, r, c, v;

    analog begin
        // w = 0 in the lower setting (band low), 1 in the upper
        w  = 0.5 * (1 + tanh((V(band, vss) - 0.5 * V(vdd, vss)) / vblend));
        g1 = g1_low + w * (g1_high - g1_low);
        g3 = g3_low + w * (g3_high - g3_low);
        r  = r_low  + w * (r_high  - r_low);
        c  = c_low  + w * (c_high  - c_low);

        v = V(rfin, vss);
        I(rfin, vss) <+ gin * v + cin * ddt(v);

        I(tank, vss) <+ g1 * v + g3 * v * v * v;
        I(tank, vss) <+ V(tank, vss) / r + c * ddt(V(tank, vss));
        V(coil) <+ l * ddt(I(coil));

        I(rfout, vss) <+ (V(rfout, vss) - V(tank, vss)) / rout;
    end
endmodule
