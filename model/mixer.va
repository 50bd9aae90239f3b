// Behavioural model of the 2.4 GHz up-conversion mixer, parameters fitted by scripts/model_cg.tcl
`include "disciplines.vams"

module telquad_mixer(if_p, if_n, lo_p, lo_n, out_p, out_n, iref, vdd, vss);
    inout if_p, if_n, lo_p, lo_n, out_p, out_n, iref, vdd, vss;
    electrical if_p, if_n, lo_p, lo_n, out_p, out_n, iref, vdd, vss;

    // differential quad gate voltage, internal
    electrical gate;

    // transconductor
    parameter real transconductance = 10e-3 from (0:inf);
    parameter real current_limit = 1.4e-3 from (0:inf);
    parameter real input_offset = 0;
    parameter real tail_current = 2.8e-3 from [0:inf);

    // LO buffer, as seen at the quad gates
    parameter real gate_swing = 3.3 from (0:inf);
    parameter real gate_edge = 75e-12 from (0:inf);
    parameter real lo_threshold = 0.05 from (0:inf);
    parameter real gate_knee = 0.01 from (0:inf);

    // switch quad
    parameter real switching_voltage = 0.15 from (0:inf);
    parameter real switching_efficiency = 0.7 from (0:2];
    parameter real coupling_lo_gp = 0;
    parameter real coupling_lo_gn = 0;

    // output compliance: a logistic knee and a linear droop in each output's voltage
    parameter real compliance_level = 0.5 from (-inf:inf);
    parameter real compliance_width = 0.05 from (0:inf);
    parameter real compliance_droop = 0;

    // tanks, one on each output
    parameter real inductance = 6e-9 from (0:inf);
    parameter real series_resistance = 11.4 from [0:inf);
    parameter real node_capacitance = 0.72e-12 from [0:inf);
    parameter real node_conductance = 0 from [0:inf);

    // bench reference input
    parameter real reference_resistance = 7e3 from (0:inf);

    // The gate node integrates on a 1 pF stand-in, which keeps its current in
    // the range of the circuit's own currents.
    real unit_capacitance;

    branch (vdd, out_p) coil_p;
    branch (vdd, out_n) coil_n;

    real drive, slew_rate, target, line_slope, switching, if_current, rf_current;
    real at_supply, compliance_p, compliance_n;

    analog begin
        unit_capacitance = 1e-12;

        // transconductor: degenerated pair, soft-limited at the tail
        drive = V(if_p, if_n) + input_offset;
        if_current = current_limit * tanh(transconductance * drive / current_limit);

        // buffer: the gates slew between their levels at gate_swing / gate_edge
        slew_rate = gate_swing / gate_edge;
        target = 0.5 * gate_swing * tanh(V(lo_p, lo_n) / lo_threshold);
        I(gate) <+ unit_capacitance * ddt(V(gate))
            - unit_capacitance * slew_rate * tanh((target - V(gate)) / gate_knee);

        // quad: tanh commutation, with the source-node loss as an efficiency
        switching = tanh(V(gate) / switching_voltage);
        rf_current = switching_efficiency * if_current * switching;

        // an output that swings down toward the source nodes passes less, relative
        // to the supply level at which the efficiency was taken
        at_supply = 1 / (1 + exp(-(V(vdd, vss) - compliance_level) / compliance_width));
        compliance_p = (1 + compliance_droop * V(out_p, vdd))
            / (1 + exp(-(V(out_p, vss) - compliance_level) / compliance_width)) / at_supply;
        compliance_n = (1 + compliance_droop * V(out_n, vdd))
            / (1 + exp(-(V(out_n, vss) - compliance_level) / compliance_width)) / at_supply;
        I(out_p, vss) <+ (0.5 * tail_current + 0.5 * rf_current) * compliance_p;
        I(out_n, vss) <+ (0.5 * tail_current - 0.5 * rf_current) * compliance_n;

        // coupling imbalance: each LO line (half the differential gate voltage)
        // injects its net capacitance to out_p less out_n, split between the outputs
        line_slope = 0.5 * ddt(V(gate));
        I(out_p, vss) <+ -0.5 * (coupling_lo_gp - coupling_lo_gn) * line_slope;
        I(out_n, vss) <+ 0.5 * (coupling_lo_gp - coupling_lo_gn) * line_slope;

        // tanks: inductor with its series loss, node capacitance and conductance
        V(coil_p) <+ series_resistance * I(coil_p) + inductance * ddt(I(coil_p));
        V(coil_n) <+ series_resistance * I(coil_n) + inductance * ddt(I(coil_n));
        I(out_p, vdd) <+ node_capacitance * ddt(V(out_p, vdd)) + node_conductance * V(out_p, vdd);
        I(out_n, vdd) <+ node_capacitance * ddt(V(out_n, vdd)) + node_conductance * V(out_n, vdd);

        // reference input, a resistor in place of the bias diode
        I(iref, vss) <+ V(iref, vss) / reference_resistance;
    end
endmodule
