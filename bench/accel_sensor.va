// ======================================================================
// accel_sensor.va  differential capacitive accelerometer, parallel plates
// ======================================================================

`include "disciplines.vams"

module accel_sensor(mass, senp, senn);
    inout mass, senp, senn;
    electrical mass, senp, senn;

    // position in nm and velocity in mm/s, so both stay near unity
    electrical xpos, vel;

    parameter real c0    = 1.0e-12;   // rest capacitance, each side
    parameter real d0    = 2.0e-6;    // rest gap
    parameter real m     = 0.797e-9;  // proof mass
    parameter real k     = 0.781;     // spring constant
    parameter real q     = 1.0;       // quality factor
    parameter real accel = 0.0;       // input acceleration in g, positive toward SENP
    parameter real t_input = 0.0;     // input starts at this time; above 0 the mass rests centred at DC
    parameter real t_ramp  = 0.0;     // and rises over this time to accel
    parameter real stop  = 0.9;       // end stop, share of the gap
    parameter real kstop = 1.0e3;     // end-stop stiffness against k

    real x, gap_p, gap_n, cap_p, cap_n, v_p, v_n, f_net, damping, applied;

    analog begin
        // geometry
        x     = V(xpos) * 1.0e-9;
        gap_p = d0 - x;
        gap_n = d0 + x;
        cap_p = c0 * d0 / gap_p;
        cap_n = c0 * d0 / gap_n;
        v_p   = V(senp, mass);
        v_n   = V(senn, mass);

        // electrode charge
        I(senp, mass) <+ ddt(cap_p * v_p);
        I(senn, mass) <+ ddt(cap_n * v_n);

        // electrostatic, spring and damping forces
        damping = sqrt(k * m) / q;
        f_net   = 0.5 * c0 * d0 * (v_p * v_p / (gap_p * gap_p) - v_n * v_n / (gap_n * gap_n))
                  - k * x - damping * V(vel) * 1.0e-3;

        // end stops keep a pulled-in mass off the electrode
        if (x > stop * d0)
            f_net = f_net - kstop * k * (x - stop * d0);
        else if (x < -stop * d0)
            f_net = f_net - kstop * k * (x + stop * d0);

        // motion
        if (t_ramp > 0.0)
            applied = accel * min(max(($abstime - t_input) / t_ramp, 0.0), 1.0);
        else
            applied = ($abstime >= t_input) ? accel : 0.0;
        I(xpos) <+ 1.0e-6 * ddt(V(xpos)) - V(vel);
        I(vel)  <+ 1.0e-3 * ddt(V(vel)) - (applied * 9.80665 + f_net / m);
    end
endmodule
