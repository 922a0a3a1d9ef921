`include "constants.vams"
`include "disciplines.vams"

// Defaults marked "tt fit" come from `signoff sim signoff/sawrx.toml model --corner tt --at temp=25`
// on 2026-12-26, with the extracted pair and bias and the other blocks as schematics.
// The model bench fits them again at every corner.

module sawrx_model(in, inb, vref, pd, diff, hys1, hys0, out, vddio, vdd, vss);
    inout in, inb, vref, pd, diff, hys1, hys0, out, vddio, vdd, vss;
    electrical in, inb, vref, pd, diff, hys1, hys0, out, vddio, vdd, vss;
    electrical tail_node, common, pre, gain, bias, reference;

    // PREAMP
    parameter real gm_nominal = 696.206e-6 from (0:inf);            // S at VDDIO 3.3 V, tt fit
    parameter real gm_slope = 0.0125537;                            // share of gm per volt of VDDIO, tt fit
    parameter real input_offset = -0.545187e-3;                     // V of IN - VREF at the trip, tt fit
    parameter real tail_current = 156.255e-6 from (0:inf);          // A, the preamp tail, tt fit
    parameter real common_capacitance = 100e-15 from (0:inf);       // F on the pair's common source, extracted and well
    parameter real kick_capacitance = 100e-15 from [0:inf);         // F from IN to the tail node, the drawn capacitor
    parameter real tail_capacitance = 200e-15 from (0:inf);         // F on the tail node, cascode gates and source drains
    parameter real cascode_overdrive = 0.1 from (0:inf);            // V, cascode overdrive at the tail current
    parameter real threshold = 0.6 from (0:inf);                    // V, pair |VT| with the well on the source
    parameter real pair_knee = 40e-3 from (0:inf);                  // V, weak-inversion knee of the pair and the cascode
    parameter real common_leak = 1e-9 from (0:inf);                 // S, holds the common and tail nodes in power-down
    parameter real preamp_resistance = 100e3 from (0:inf);          // ohm
    parameter real rise_capacitance = 134.639e-15 from (0:inf);     // F on PRE while OUT rises, tt fit
    parameter real fall_capacitance = 142.82e-15 from (0:inf);      // F on PRE while OUT falls, tt fit
    parameter real window = 0.3 from (0:inf);                       // V, full width of the PRE clamp
    parameter real clamp_conductance = 10e-3 from (0:inf);          // S beyond the window
    parameter real clamp_knee = 10e-3 from (0:inf);                 // V

    // GAIN STAGE
    parameter real gain_knee = 20e-3 from (0:inf);                  // V of PRE for tanh(1)
    parameter real gain_overdrive = 3.0 from (1:inf);               // target level, in units of the stage clamp
    parameter real rise_time_constant = 2.45972e-9  from (0:inf);   // s, tt fit
    parameter real fall_time_constant = 2.50254e-9 from (0:inf);    // s, tt fit
    parameter real stage_clamp = 100.0 from (0:inf);                // clamp slope against the pole's
    parameter real edge_knee = 0.05 from (0:inf);

    // OUTPUT STAGE
    parameter real output_knee = 0.1 from (0:inf);
    parameter real output_resistance = 1e3 from (0:inf);            // ohm into the flip-flop input

    // POWER-DOWN AND WAKE-UP
    parameter real pd_knee = 30e-3 from (0:inf);                    // V of PD and the mode pins about VDD/2
    parameter real wake_time_constant = 11.1893e-9  from (0:inf);   // s, tt fit

    // MODES
    parameter real hysteresis_01 = 20.2164e-3 from [0:inf);         // V of width for code 01, half of hysteresis_10, tt fit
    parameter real hysteresis_10 = 40.4328e-3 from [0:inf);         // V of width for code 10, tt fit
    parameter real hysteresis_11 = 60.6492e-3 from [0:inf);         // V of width for code 11, 1.5 times hysteresis_10, tt fit
    parameter real selector_time_constant = 170e-12 from (0:inf);   // s, INB's path to the pair's gate, set at tt and 1.25 V

    real supply, enable, gm, beta, tail, cascode, in_overdrive, reference_overdrive, in_current, reference_current, drive, half, clamp, charging, capacitance;
    real target, rising, time_constant, stop, level;
    real differential, code_high, code_low, width, state;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);

        // BIAS STATE
        enable = 0.5*(1.0 - tanh((V(pd, vss) - 0.5*supply)/pd_knee));
        I(bias) <+ (V(bias) - enable)/wake_time_constant;
        I(bias) <+ ddt(V(bias));

        // MODES
        // The level-ups pass a mode pin only while PD is low, and the receiver
        // rests in its default mode while PD is high.
        differential = enable*0.5*(1.0 + tanh((V(diff, vss) - 0.5*supply)/pd_knee));
        code_high = 0.5*(1.0 + tanh((V(hys1, vss) - 0.5*supply)/pd_knee));
        code_low = 0.5*(1.0 + tanh((V(hys0, vss) - 0.5*supply)/pd_knee));
        width = enable*(hysteresis_01*(1.0 - code_high)*code_low + hysteresis_10*code_high*(1.0 - code_low)
                + hysteresis_11*code_high*code_low);

        // REFERENCE SELECTOR
        I(reference) <+ V(reference) - (1.0 - differential)*V(vref) - differential*V(inb);
        I(reference) <+ selector_time_constant*ddt(V(reference));

        // TAIL AND CASCODE
        // IN kicks the tail node through kick_capacitance. The cascode is a
        // square law of the node's rise above its rest (zero here), so it passes
        // a rising kick on to the common node at once, and after a falling kick
        // it stays off until the tail current has recharged the node.
        tail = V(bias)*tail_current;
        cascode = tail*pow(softplus((V(tail_node) + cascode_overdrive)/pair_knee)
                  /softplus(cascode_overdrive/pair_knee), 2);
        I(tail_node) <+ (cascode - tail + common_leak*V(tail_node))/tail_capacitance;
        I(tail_node) <+ ddt(V(tail_node) - kick_capacitance/tail_capacitance*V(in, tail_node));

        // INPUT PAIR
        // Two square-law PMOS share the cascode's current on the common node.
        // A rising edge after a long low waits while that node slews up, and
        // the kick sets how that wait moves with swing.
        gm = gm_nominal*(1.0 + gm_slope*(V(vddio, vss) - 3.3));
        beta = gm*gm/tail_current;
        // The hysteresis moves IN's trip by half the width against the output
        // state, as the side currents that follow OUT do.
        state = tanh(V(gain)/output_knee);
        in_overdrive = pair_knee*softplus((V(common) - V(in) - 0.5*width*state + input_offset - threshold)/pair_knee);
        reference_overdrive = pair_knee*softplus((V(common) - V(reference) - threshold)/pair_knee);
        in_current = 0.5*beta*in_overdrive*in_overdrive;
        reference_current = 0.5*beta*reference_overdrive*reference_overdrive;
        I(common) <+ (in_current + reference_current + common_leak*V(common, reference) - cascode)/common_capacitance;
        I(common) <+ ddt(V(common));

        // PREAMP
        // While the bias is low the stage is pulled to its low side, as the
        // power-down switches hold PRE at the level that means OUT low.
        drive = reference_current - in_current - (1.0 - V(bias))*tail_current;
        half = 0.5*window;
        clamp = clamp_conductance*clamp_knee*(softplus((V(pre) - half)/clamp_knee)
                - softplus((-V(pre) - half)/clamp_knee));

        // PRE is written as dV/dt = I/C, because C follows the direction of the drive.
        charging = 0.5*(1.0 + tanh(drive/(0.05*tail_current)));
        capacitance = charging*rise_capacitance + (1.0 - charging)*fall_capacitance;
        I(pre) <+ (V(pre)/preamp_resistance + clamp - drive)/capacitance;
        I(pre) <+ ddt(V(pre));

        // GAIN STAGE
        // The stage heads for three times its clamp level and stops at the
        // clamp, so every edge starts from the same level, as CSO does.
        target = gain_overdrive*tanh(V(pre)/gain_knee);
        rising = 0.5*(1.0 + tanh((target - V(gain))/edge_knee));
        time_constant = rising*rise_time_constant + (1.0 - rising)*fall_time_constant;
        stop = stage_clamp*edge_knee*(softplus((V(gain) - 1.0)/edge_knee) - softplus((-V(gain) - 1.0)/edge_knee));
        I(gain) <+ (V(gain) - target + stop)/time_constant;
        I(gain) <+ ddt(V(gain));

        // OUTPUT STAGE
        level = supply*enable*0.5*(1.0 + tanh(V(gain)/output_knee));
        I(out, vss) <+ (V(out, vss) - level)/output_resistance;
    end
endmodule
