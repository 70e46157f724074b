// ------------------------------------------------------------------------------
// doofold_ota.va   Fully differential OTA model of the Doofold core
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module doofold_ota(vdd, vss, vip, vin, vop, von, vcmref);
    inout vdd, vss, vip, vin, vop, von, vcmref;
    electrical vdd, vss, vip, vin, vop, von, vcmref;
    electrical x, l, y, n, ref;

    // small signal
    parameter real a0      = 2000    from (1:inf);       // differential DC gain, V/V
    parameter real p1      = 20e3    from (0:inf);       // dominant pole, Hz
    parameter real p2      = 100e6   from (0:inf);       // second pole, Hz
    parameter real fz      = 1e6     from (0:inf);       // zero of the doublet, Hz
    parameter real fp      = 1e6     from (0:inf);       // pole of the doublet, Hz
    parameter real cin     = 0.5e-12 from [0:inf);       // gate capacitance of each input, F

    // large signal
    parameter real sr      = 50e6    from (0:inf);       // differential slew rate, V/s
    parameter real vmax    = 1.5     from (-inf:inf);    // highest single-ended output, V
    parameter real vmin    = 0.2     from (-inf:vmax);   // lowest single-ended output, V
    parameter real vsoft   = 0.02    from (0:inf);       // width of the swing knee, V
    parameter real vk      = 1e3     from (0:inf);       // differential output that triples the stage load, V
    parameter real rout    = 100     from (0:inf);       // output resistance, ohm

    // noise, input-referred
    parameter real en      = 30e-9   from [0:inf);       // white density, V/rtHz
    parameter real fcorner = 1e3     from [0:inf);       // flicker corner, Hz

    // supply
    parameter real vddnom  = 1.8     from (0:inf);       // supply the model was fitted at, V
    parameter real ksdm    = 0       from (-inf:inf);    // differential output per volt of supply
    parameter real kscm    = 0       from (-inf:inf);    // common-mode output per volt of supply

    // The first stage is a transconductor into an RC whose pole is p1; its
    // current saturates softly, so the differential output cannot move faster
    // than sr. Its load grows with the square of its output, as the cascodes
    // lose headroom, so the gain falls to a0 / (1 + 3 (V/vk)^2) towards the
    // swing limits. The doublet (1 + s/wz)/(1 + s/wp) is written as 1 + (fp/fz - 1)
    // times a high-pass at fp; it stands for the common-mode sense network on
    // the outputs, whose slow charge sets the step's last tenth of a percent.
    // The second pole follows as a plain RC.
    localparam real r1   = 1e6;
    localparam real c1   = 1 / (`M_TWO_PI * p1 * r1);
    localparam real gm   = a0 / r1;
    localparam real imax = sr * c1;
    localparam real k    = fp / fz;
    localparam real r3   = 1e6;
    localparam real c3   = 1 / (`M_TWO_PI * fp * r3);
    localparam real r2   = 1e6;
    localparam real c2   = 1 / (`M_TWO_PI * p2 * r2);

    real vd, vodt, vcmt, vpt, vnt, vp, vn;

    // ln(1 + exp(u)) written so that no exponent grows, since a Newton step of
    // the operating point can put tens of volts on a target
    analog function real softplus;
        input u;
        real u;
        begin
            softplus = max(u, 0) + ln(1 + exp(-abs(u)));
        end
    endfunction

    analog begin
        // input noise source
        V(n) <+ white_noise(en * en, "white") + flicker_noise(en * en * fcorner, 1, "flicker");

        // input capacitance
        I(vip, vss) <+ cin * ddt(V(vip, vss));
        I(vin, vss) <+ cin * ddt(V(vin, vss));

        // Internal states are held about a 1 V reference, not ground, because
        // ngspice's voltage tolerance near 0 V is vntol alone (0.1 uV in the
        // benches), which the summing nodes' Tohm network cannot resolve, so
        // the operating point failed and fell back to a transient one.
        V(ref, vss) <+ 1.0;

        // dominant pole and slew limit
        vd = V(vip, vin) + V(n);
        I(x, ref) <+ -imax * tanh(gm * vd / imax);
        I(x, ref) <+ V(x, ref) / r1 * (1 + (V(x, ref) / vk) * (V(x, ref) / vk)) + c1 * ddt(V(x, ref));

        // doublet, then the second pole
        I(l, ref) <+ (V(l, ref) - V(x, ref)) / r3 + c3 * ddt(V(l, ref));
        I(y, ref) <+ (V(y, ref) - (k * V(x, ref) - (k - 1) * V(l, ref))) / r2 + c2 * ddt(V(y, ref));

        // targets with the supply terms
        vodt = V(y, ref) + ksdm * (V(vdd, vss) - vddnom);
        vcmt = V(vcmref, vss) + kscm * (V(vdd, vss) - vddnom);
        vpt  = vcmt + vodt / 2;
        vnt  = vcmt - vodt / 2;

        // soft swing limit between vmin and vmax
        vp = vmin + vsoft * (softplus((vpt - vmin) / vsoft) - softplus((vpt - vmax) / vsoft));
        vn = vmin + vsoft * (softplus((vnt - vmin) / vsoft) - softplus((vnt - vmax) / vsoft));

        // outputs
        I(vop, vss) <+ (V(vop, vss) - vp) / rout;
        I(von, vss) <+ (V(von, vss) - vn) / rout;
    end
endmodule
