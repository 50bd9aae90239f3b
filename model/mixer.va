// Behavioural model of the 2.4 GHz up-conversion mixer, parameters fitted by scripts/model_cg.tcl
`include "disciplines.vams"

module telquad_mixer(if_p, if_n, lo_p, lo_n, out_p, out_n, iref, vdd, vss);
    inout if_p, if_n, lo_p, lo_n, out_p, out_n, iref, vdd, vss;
    electrical if_p, if_n, lo_p, lo_n, out_p, out_n, iref, vdd, vss;

    // the gate edge's ramp, the differential gate voltage, the tail's
    // steering and the quad source nodes, internal
    electrical ramp, gate, steer, src_p, src_n;

    // transconductor
    parameter real tail_current = 2.8e-3 from (0:inf);
    parameter real degeneration = 120 from [0:inf);
    parameter real knee_voltage = 0.075 from (0:inf);
    parameter real input_offset = 0;

    // LO buffer, as seen at the quad gates: level, differential swing peak to
    // peak and 10 to 90 % edge time
    parameter real gate_level = 1.33;
    parameter real gate_swing = 3.3 from (0:inf);
    parameter real gate_edge = 60e-12 from (0:inf);
    parameter real lo_threshold = 0.05 from (0:inf);

    // switch quad: EKV switches on source nodes that hold their capacitance
    parameter real switch_current = 40e-6 from (0:inf);
    parameter real switch_threshold = 0.6;
    parameter real slope_factor = 1.15 from (0:inf);
    parameter real thermal_voltage = 0.02585 from (0:inf);
    parameter real source_capacitance = 0.68e-12 from [0:inf);
    parameter real switching_efficiency = 1 from (0:2];
    parameter real edge_factor = 1 from (0:2];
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
    parameter real node_conductance = 0;

    // bench reference input
    parameter real reference_resistance = 7e3 from (0:inf);

    // Forward channel current of a saturated switch (EKV), from its gate and
    // source voltages to vss
    analog function real channel;
        input gate_voltage, source_voltage, specific, threshold, slope, thermal;
        real gate_voltage, source_voltage, specific, threshold, slope, thermal, x, soft;
        begin
            x = ((gate_voltage - threshold) / slope - source_voltage) / (2 * thermal);
            if (x > 40)
                soft = x;
            else
                soft = ln(1 + exp(x));
            channel = specific * soft * soft;
        end
    endfunction

    // The ramp node integrates on a 1 pF stand-in, and the steering node
    // solves its law as a 1 mA current, which keeps both in the range of the
    // circuit's own currents.
    real unit_capacitance, unit_current;

    // Each gate edge is a tanh in time, as an inverter's output is: the ramp
    // runs between -edge_span and edge_span at 1 / ramp_time, and the gate is
    // its tanh. The edge's knee keeps the ramp's turns smooth.
    real edge_span, edge_knee, ramp_time;

    branch (vdd, out_p) coil_p;
    branch (vdd, out_n) coil_n;

    real drive, target, line_slope, if_current;
    real gate_p, gate_n, m1, m2, m3, m4, to_p, to_n, common, commutated;
    real at_supply, compliance_p, compliance_n;

    analog begin
        unit_capacitance = 1e-12;
        unit_current = 1e-3;

        // transconductor: a degenerated pair steers its tail, so the share
        // steered solves steer = tanh((v - degeneration * tail * steer) / knee)
        drive = V(if_p, if_n) + input_offset;
        I(steer) <+ unit_current * (V(steer)
            - tanh((drive - degeneration * tail_current * V(steer)) / knee_voltage));
        if_current = tail_current * V(steer);

        // buffer: differential gate voltage with tanh edges of the measured 10 to 90 % time
        edge_span = 2;
        edge_knee = 0.01;
        ramp_time = gate_edge / (2 * atanh(0.8 * tanh(edge_span)));
        target = edge_span * tanh(V(lo_p, lo_n) / lo_threshold);
        I(ramp) <+ unit_capacitance * ddt(V(ramp))
            - unit_capacitance / ramp_time * tanh((target - V(ramp)) / edge_knee);
        V(gate) <+ 0.5 * gate_swing * tanh(V(ramp)) / tanh(edge_span);
        gate_p = gate_level + 0.5 * V(gate);
        gate_n = gate_level - 0.5 * V(gate);

        // quad: M1 and M2 on src_p, M3 and M4 on src_n. The transconductor
        // draws each side's current from its source node, which the switches
        // can only charge, so a node that falls faster than the falling gate
        // cuts both of its switches off until the rising gate catches up.
        m1 = channel(gate_p, V(src_p, vss), switch_current, switch_threshold, slope_factor, thermal_voltage);
        m2 = channel(gate_n, V(src_p, vss), switch_current, switch_threshold, slope_factor, thermal_voltage);
        m3 = channel(gate_n, V(src_n, vss), switch_current, switch_threshold, slope_factor, thermal_voltage);
        m4 = channel(gate_p, V(src_n, vss), switch_current, switch_threshold, slope_factor, thermal_voltage);
        I(src_p, vss) <+ 0.5 * (tail_current + if_current) - m1 - m2
            + source_capacitance * ddt(V(src_p, vss));
        I(src_n, vss) <+ 0.5 * (tail_current - if_current) - m3 - m4
            + source_capacitance * ddt(V(src_n, vss));
        to_p = m1 + m3;
        to_n = m2 + m4;
        common = 0.5 * (to_p + to_n);
        commutated = 0.5 * switching_efficiency * edge_factor * (to_p - to_n);

        // an output that swings down toward the source nodes passes less, relative
        // to the supply level at which the quad was fitted
        at_supply = 1 / (1 + exp(-(V(vdd, vss) - compliance_level) / compliance_width));
        compliance_p = (1 + compliance_droop * V(out_p, vdd))
            / (1 + exp(-(V(out_p, vss) - compliance_level) / compliance_width)) / at_supply;
        compliance_n = (1 + compliance_droop * V(out_n, vdd))
            / (1 + exp(-(V(out_n, vss) - compliance_level) / compliance_width)) / at_supply;
        I(out_p, vss) <+ (common + commutated) * compliance_p;
        I(out_n, vss) <+ (common - commutated) * compliance_n;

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
