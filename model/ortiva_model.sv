// Ortiva receiver model

`timescale 1ns / 1fs

// Analog part of the receiver, stepped at a fixed time step. Voltages are
// deviations from the operating point, currents are drawn from the inputs.
module ortiva_analog_model (
    input  logic       clk,
    input  logic       busy,
    input  logic [5:0] code,
    input  real        photo_current,
    input  real        threshold_current,
    input  real        offset_current,
    input  logic       chop,
    input  logic [4:0] level,
    input  logic       track_en,
    input  logic       range,
    output logic       decision,
    output logic       data,
    output logic       track_decision,
    output real        tia_volts,
    output real        limiter_volts
);

    // Photodiode of the bench
    real pd_capacitance, pd_resistance;

    // TIA open loop and feedback: R_F with C_F across it
    real tia_a0, tia_zero_hz, tia_natural_hz, tia_q;
    real tia_c_gs, tia_c_gd, tia_r_f, tia_c_f;

    // Replica, DAC and threshold, and the replica's pick-up of the main output
    real replica_zt, replica_pole_hz;
    real coupling_b0, coupling_b1, coupling_b2, coupling_a1, coupling_a2;
    real dac_lsb, dac_mid, threshold_ratio, threshold_fixed;

    // Limiter, buffer and comparator
    real stage_gain[3], stage_pole_hz[3], stage_clip[3];
    real buffer_delay, step;

    // Tracking stage and its level DAC
    real track_gain, track_pole_hz, track_level[32];

    // Input-referred offsets from mismatch, zero unless a run sets them
    real stage_offset[3], track_offset;

    // TIA zero and natural frequency in rad/s, per-step decay of each one-pole section, and the step in ns
    real wz, w0, replica_decay, stage_decay[3], track_decay, step_ns;
    logic limiter_sign = 1'b0;

    real pi = 3.14159265358979;

    // Read one parameter from the command line
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter +%s= is missing", name);
        return value;
    endfunction

    // Read an offset from the command line, zero when it is not given
    function automatic real offset_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            value = 0.0;
        return value;
    endfunction

    // Read the set of one range: photodiode, TIA, replica, pick-up, DAC and
    // threshold. The second range's names begin with range2_.
    task automatic read_range(input logic second);
        string prefix;
        prefix = second ? "range2_" : "";
        pd_capacitance  = parameter_value({prefix, "pd_capacitance"});
        pd_resistance   = parameter_value({prefix, "pd_resistance"});
        tia_a0          = parameter_value({prefix, "tia_a0"});
        tia_zero_hz     = parameter_value({prefix, "tia_zero_hz"});
        tia_natural_hz  = parameter_value({prefix, "tia_natural_hz"});
        tia_q           = parameter_value({prefix, "tia_q"});
        tia_c_gs        = parameter_value({prefix, "tia_c_gs"});
        tia_c_gd        = parameter_value({prefix, "tia_c_gd"});
        tia_r_f         = parameter_value({prefix, "tia_r_f"});
        tia_c_f         = parameter_value({prefix, "tia_c_f"});
        replica_zt      = parameter_value({prefix, "replica_zt"});
        replica_pole_hz = parameter_value({prefix, "replica_pole_hz"});
        coupling_b0     = parameter_value({prefix, "coupling_b0"});
        coupling_b1     = parameter_value({prefix, "coupling_b1"});
        coupling_b2     = parameter_value({prefix, "coupling_b2"});
        coupling_a1     = parameter_value({prefix, "coupling_a1"});
        coupling_a2     = parameter_value({prefix, "coupling_a2"});
        dac_lsb         = parameter_value({prefix, "dac_lsb"});
        dac_mid         = parameter_value({prefix, "dac_mid"});
        threshold_ratio = parameter_value({prefix, "threshold_ratio"});
        threshold_fixed = parameter_value({prefix, "threshold_fixed"});

        // Hold the TIA's zero and natural frequency, and the replica pole's decay over one step
        wz = 2.0 * pi * tia_zero_hz;
        w0 = 2.0 * pi * tia_natural_hz;
        replica_decay = $exp(-2.0 * pi * replica_pole_hz * step);
    endtask

    initial begin
        // Read the limiter, buffer and step, which both ranges share
        for (int stage = 0; stage < 3; stage++) begin
            stage_gain[stage]    = parameter_value($sformatf("stage%0d_gain", stage + 1));
            stage_pole_hz[stage] = parameter_value($sformatf("stage%0d_pole_hz", stage + 1));
            stage_clip[stage]    = parameter_value($sformatf("stage%0d_clip", stage + 1));
        end
        buffer_delay = parameter_value("buffer_delay");
        step         = parameter_value("step");

        // Read the tracking stage and its level against the code
        track_gain            = parameter_value("track_gain");
        track_pole_hz         = parameter_value("track_pole_hz");
        for (int code = 0; code < 32; code++)
            track_level[code] = parameter_value($sformatf("track_level_%02d", code));

        // Read the mismatch offsets
        for (int stage = 0; stage < 3; stage++)
            stage_offset[stage] = offset_value($sformatf("stage%0d_offset", stage + 1));
        track_offset = offset_value("track_offset");

        // Hold each stage pole's decay over one step
        step_ns = step * 1e9;
        for (int stage = 0; stage < 3; stage++)
            stage_decay[stage] = $exp(-2.0 * pi * stage_pole_hz[stage] * step);
        track_decay = $exp(-2.0 * pi * track_pole_hz * step);

        // Read the second range's set first, so that a missing parameter stops every run at once
        read_range(1'b1);

        // Switch the set whenever the range pin moves
        forever begin
            read_range(range === 1'b1);
            @(range);
            if ($isunknown(range) && $time > 0)
                $fatal(1, "the range pin is unknown at %0t", $time);
        end
    end

    // State: photodiode, TIA input, amplifier pole pair, replica, stages
    real pd_volts = 0.0, in_volts = 0.0, pole_state = 0.0, pole_slope = 0.0;
    real out_volts = 0.0, replica_volts = 0.0, pickup_state = 0.0, pickup_slope = 0.0;
    real stage_volts[3], track_volts = 0.0;

    // Current drawn from the replica's input
    function automatic real replica_current(input logic [5:0] trim, input logic calibrating,
                                            input real threshold);
        real current;
        current = dac_mid + (real'(trim) - 32.0) * dac_lsb;
        if (!calibrating)
            current += threshold_ratio * threshold + threshold_fixed;
        return current;
    endfunction

    // DC transimpedance of the main TIA
    function automatic real tia_zt();
        return tia_a0 * tia_r_f / (1.0 + tia_a0);
    endfunction

    // Photocurrent that balances the limiter at DC
    function automatic real trip_current(input logic [5:0] trim, input logic calibrating,
                                         input real threshold, input real offset);
        return replica_zt * replica_current(trim, calibrating, threshold)
               / (tia_zt() * (1.0 - coupling_b0)) - offset;
    endfunction

    // Code at which calibration would balance the limiter exactly, as a real
    function automatic real balance_code(input real offset);
        return 32.0 + (tia_zt() * (1.0 - coupling_b0) * offset / replica_zt - dac_mid) / dac_lsb;
    endfunction

    // Input of a clipped stage that gives its output
    function automatic real stage_input(input int stage, input real output_volts);
        real ratio;
        ratio = output_volts / stage_clip[stage];
        if (ratio <= -1.0 || ratio >= 1.0)
            $fatal(1, "stage %0d cannot reach %g V", stage + 1, output_volts);
        return 0.5 * stage_clip[stage] / stage_gain[stage] * $ln((1.0 + ratio) / (1.0 - ratio));
    endfunction

    // TIA output against the replica that nulls the output of the given stage at DC
    function automatic real null_volts(input int last_stage);
        real volts;
        volts = 0.0;
        for (int stage = last_stage; stage >= 0; stage--)
            volts = stage_input(stage, volts) - stage_offset[stage];
        return volts;
    endfunction

    // Code, as a real, that nulls the given stage at DC with the threshold on
    // and the photocurrent at the given value
    function automatic real null_code(input int last_stage, input real threshold, input real photo,
                                      input real offset);
        real drawn;
        drawn = (tia_zt() * (1.0 - coupling_b0) * (photo + offset) - null_volts(last_stage)) / replica_zt;
        return 32.0 + (drawn - dac_mid - threshold_ratio * threshold - threshold_fixed) / dac_lsb;
    endfunction

    // Level that the tracking stage compares against, referred to its input: the
    // balance found at each code, or the servo's bound where the stage never crosses
    function automatic real level_volts(input logic [4:0] trim);
        return track_level[trim];
    endfunction

    // One time step. The task is static and its stages are written out, because
    // an automatic frame or a loop here doubles the model's run time in Icarus.
    task advance();
        real series_current, slope_rate, out_rate, in_rate, target, pickup_rate, pickup;

        // Photodiode and its series resistance
        series_current = (pd_volts - in_volts) / pd_resistance;

        // Open-loop amplifier -A0 (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2)
        slope_rate = w0 * w0 * (in_volts - pole_state) - (w0 / tia_q) * pole_slope;
        out_volts  = -tia_a0 * (pole_state + pole_slope / wz);
        out_rate   = -tia_a0 * (pole_slope + slope_rate / wz);

        // Input node: gate and Miller capacitance, R_F and C_F to the output
        in_rate = (series_current + (out_volts - in_volts) / tia_r_f + (tia_c_gd + tia_c_f) * out_rate)
                  / (tia_c_gs + tia_c_gd + tia_c_f);

        pd_volts   += step * (-(photo_current + offset_current) - series_current) / pd_capacitance;
        in_volts   += step * in_rate;
        pole_state += step * pole_slope;
        pole_slope += step * slope_rate;

        // Replica: one pole to its transimpedance times the current drawn
        target = replica_zt * replica_current(code, busy, threshold_current);
        replica_volts += (target - replica_volts) * (1.0 - replica_decay);

        // Pick-up (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) of the main output
        pickup_rate = (out_volts - pickup_state - coupling_a1 * pickup_slope) / coupling_a2;
        pickup = coupling_b0 * pickup_state + coupling_b1 * pickup_slope + coupling_b2 * pickup_rate;
        pickup_state += step * pickup_slope;
        pickup_slope += step * pickup_rate;

        // Limiter stages: clipped gain into one pole each
        tia_volts = out_volts - replica_volts - pickup;
        target = stage_clip[0] * $tanh(stage_gain[0] * (tia_volts + stage_offset[0]) / stage_clip[0]);
        stage_volts[0] += (target - stage_volts[0]) * (1.0 - stage_decay[0]);
        target = stage_clip[1] * $tanh(stage_gain[1] * (stage_volts[0] + stage_offset[1]) / stage_clip[1]);
        stage_volts[1] += (target - stage_volts[1]) * (1.0 - stage_decay[1]);
        target = stage_clip[2] * $tanh(stage_gain[2] * (stage_volts[1] + stage_offset[2]) / stage_clip[2]);
        stage_volts[2] += (target - stage_volts[2]) * (1.0 - stage_decay[2]);
        limiter_volts = stage_volts[2];
        limiter_sign = limiter_volts > 0.0;

        // Tracking stage: first la_stage output, chopped, less the level
        target = track_gain * ((chop ? -stage_volts[1] : stage_volts[1]) + track_offset - level_volts(level));
        track_volts += (target - track_volts) * (1.0 - track_decay);
    endtask

    initial begin
        for (int stage = 0; stage < 3; stage++)
            stage_volts[stage] = 0.0;
        decision = 1'b0;
        track_decision = 1'b0;
        data = 1'b0;
        tia_volts = 0.0;
        limiter_volts = 0.0;

        // Step the model, with the range pin known by the first step
        #0;
        #(step_ns);
        if ($isunknown(range))
            $fatal(1, "the range pin is unknown");
        forever begin
            advance();
            #(step_ns);
        end
    end

    // Output buffer: a slicer with its delay
    always @(limiter_sign)
        data <= #(buffer_delay * 1e9) limiter_sign;

    // Comparator: evaluates in the low phase while calibrating, holds otherwise
    always @(negedge clk)
        if (busy)
            decision <= limiter_volts > 0.0;

    // Tracking comparator: evaluates in the low phase while tracking, holds otherwise
    always @(negedge clk)
        if (track_en)
            track_decision <= track_volts > 0.0;

endmodule

// Whole receiver: the analog model with the calibration FSM in the loop
module ortiva_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        photo_current,
    input  real        threshold_current,
    input  real        offset_current,
    input  logic       track,
    input  logic       range,
    output logic       data,
    output logic       cal_done,
    output logic [5:0] code,
    output logic       busy,
    output logic       cal_range,
    output real        tia_volts,
    output real        limiter_volts
);

    logic decision, track_decision, chop, track_en;
    logic [4:0] level;

    ortiva_analog_model analog (
        .clk               (clk),
        .busy              (busy),
        .code              (code),
        .photo_current     (photo_current),
        .threshold_current (threshold_current),
        .offset_current    (offset_current),
        .chop              (chop),
        .level             (level),
        .track_en          (track_en),
        .range             (range),
        .decision          (decision),
        .data              (data),
        .track_decision    (track_decision),
        .tia_volts         (tia_volts),
        .limiter_volts     (limiter_volts)
    );

    cal_fsm fsm (
        .clk            (clk),
        .rst_n          (rst_n),
        .decision       (decision),
        .track          (track),
        .data           (data),
        .track_decision (track_decision),
        .range          (range),
        .code           (code),
        .busy           (busy),
        .done           (cal_done),
        .cal_range      (cal_range),
        .chop           (chop),
        .level          (level),
        .track_en       (track_en)
    );

endmodule
