`include "disciplines.vams"

module ricsel(inp, inn, pd, iref, out, vdda, vddh, vss);
    inout inp, inn, pd, iref, out, vdda, vddh, vss;
    electrical inp, inn, pd, iref, out, vdda, vddh, vss;
    electrical buffer, steer, forward;                    // internal state, volts against vss
    electrical bias_early, bias, source_early, source, tail_early, tail, rail_early, rail;

    // INPUT STAGE AND PRE-AMPLIFIER
    parameter real termination = 50 from (0:inf);          // ohm, each pin to vdda
    parameter real buffer_swing = 0.3 from (0:inf);        // V, limit of bp less bn
    parameter real buffer_knee = 0.15 from (0:inf);        // V at the pins
    parameter real buffer_tau = 20e-12 from [0:inf);
    parameter real preamp_swing = 0.5 from (0:inf);        // V, limit of sp less sn
    parameter real preamp_knee = 0.15 from (0:inf);        // V of bp less bn
    parameter real preamp_tau = 30e-12 from [0:inf);

    // DRIVER
    parameter real tail_current = 3.3e-3 from (0:inf);     // modulation tail
    parameter real source_current = 4.65e-3 from (0:inf);  // PMOS source into the anode
    parameter real steer_voltage = 0.1 from (0:inf);       // sp less sn over which the tail moves across
    parameter real steer_offset = 0;                       // sp less sn at the middle of the steering
    parameter real anode_capacitance = 0.3e-12 from [0:inf);  // the driver's own, VCSEL excluded
    parameter real forward_current = 0.2e-3 from [0:inf);  // feed-forward into the anode at a rising edge
    parameter real forward_tau = 0.5e-9 from [0:inf);

    // WAKE-UP
    // Each is the time constant of one of a stage's two equal sections.
    parameter real bias_tau = 5e-9 from [0:inf);           // bias tree after release
    parameter real source_tau = 5e-9 from [0:inf);         // PMOS source gate behind the rail's release
    parameter real tail_tau = 5e-9 from [0:inf);           // tail mirror gate behind the bias
    parameter real rail_tau = 5e-9 from [0:inf);           // vrail behind the bias
    parameter real rail_threshold = 0.9 from [0:1);        // share of vrail's way at which sp and sn come up
    parameter real reference_resistance = 12e3 from (0:inf);  // iref pin while awake

    // Parking is far faster than waking, since the park switches pull every gate at once.
    parameter real park_speed = 100 from (1:inf);
    parameter real threshold = 0.5 from (0:1);             // pd threshold as a share of vdda
    parameter real compliance = 0.1 from (0:inf);          // V across the switch and source at full current
    parameter real rail_width = 0.02 from (0:inf);         // share of vrail's way over which sp and sn rise

    real awake, speed, pins, buffered, steered, anode_share, dummy_share, opened, conducting;
    real gnode;                                            // conductance of every state node

    analog begin
        gnode = 1e-3;

        // POWER-DOWN
        awake = 0.5 * (1 - tanh((V(pd, vss) - threshold * V(vdda, vss)) / 0.02));
        speed = 1 + park_speed * (1 - awake);

        // TERMINATIONS
        I(inp, vdda) <+ V(inp, vdda) / termination;
        I(inn, vdda) <+ V(inn, vdda) / termination;

        // INPUT STAGE
        pins = V(inp, inn);
        I(buffer, vss) <+ gnode * (V(buffer, vss) - awake * buffer_swing * tanh(pins / buffer_knee));
        I(buffer, vss) <+ gnode * buffer_tau * ddt(V(buffer, vss));

        // PRE-AMPLIFIER
        buffered = V(buffer, vss);
        I(steer, vss) <+ gnode * (V(steer, vss) - awake * preamp_swing * tanh(buffered / preamp_knee));
        I(steer, vss) <+ gnode * preamp_tau * ddt(V(steer, vss));

        // WAKE-UP
        // Each stage runs from 0 to 1 through two equal sections. The source and tail mirrors and the rail wait on
        // the bias tree, and the rail holds the source's gate until sp and sn are up.
        opened = (1 + tanh((V(rail, vss) - rail_threshold) / rail_width)) / (1 + tanh((1 - rail_threshold) / rail_width));
        I(bias_early, vss) <+ gnode * speed * (V(bias_early, vss) - awake) + gnode * bias_tau * ddt(V(bias_early, vss));
        I(bias, vss) <+ gnode * speed * (V(bias, vss) - V(bias_early, vss)) + gnode * bias_tau * ddt(V(bias, vss));
        I(source_early, vss) <+ gnode * speed * (V(source_early, vss) - V(bias, vss) * opened) + gnode * source_tau * ddt(V(source_early, vss));
        I(source, vss) <+ gnode * speed * (V(source, vss) - V(source_early, vss)) + gnode * source_tau * ddt(V(source, vss));
        I(tail_early, vss) <+ gnode * speed * (V(tail_early, vss) - V(bias, vss)) + gnode * tail_tau * ddt(V(tail_early, vss));
        I(tail, vss) <+ gnode * speed * (V(tail, vss) - V(tail_early, vss)) + gnode * tail_tau * ddt(V(tail, vss));
        I(rail_early, vss) <+ gnode * speed * (V(rail_early, vss) - V(bias, vss)) + gnode * rail_tau * ddt(V(rail_early, vss));
        I(rail, vss) <+ gnode * speed * (V(rail, vss) - V(rail_early, vss)) + gnode * rail_tau * ddt(V(rail, vss));

        // REFERENCE PIN
        // The reference pin follows the bias tree, so that the bench's reference source sees no step.
        I(iref, vss) <+ V(bias, vss) * V(iref, vss) / reference_resistance + 1e-12 * V(iref, vss);

        // STEERING PAIR
        // Until vrail is up the pre-amplifier holds sp and sn low and neither switch conducts, which is why the
        // rail holds the source until then. sp and sn rise late in vrail's way and then fast, so the tail opens at a
        // threshold.
        steered = V(steer, vss);
        anode_share = 0.5 * (1 - tanh((steered - steer_offset) / steer_voltage));
        dummy_share = 1 - anode_share;
        conducting = tail_current * V(tail, vss) * opened;
        I(out, vss) <+ conducting * anode_share * tanh(max(V(out, vss), 0) / compliance);
        I(vddh, vss) <+ conducting * dummy_share;

        // FEED-FORWARD
        // A high-pass of the dummy side's share pushes current into the anode after a rising edge and takes it
        // after a falling one.
        I(forward, vss) <+ gnode * (V(forward, vss) - dummy_share) + gnode * forward_tau * ddt(V(forward, vss));
        I(vddh, out) <+ forward_current * V(source, vss) * (dummy_share - V(forward, vss));

        // PMOS SOURCE AND ANODE
        I(vddh, out) <+ source_current * V(source, vss) * tanh(max(V(vddh, out), 0) / compliance);
        I(out, vss) <+ anode_capacitance * ddt(V(out, vss)) + 1e-9 * V(out, vss);
    end
endmodule
