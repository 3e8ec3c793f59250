// Real-number model of the BASIM stage and its sub-ADC.
// The stage samples vin as p1 falls, the sub-ADC decides on the strobe, the DAC level
// is the select that is on as pd falls, and the residue settles during p2: it slews,
// then follows a single pole, and what is left of the error as p2 falls stays in vres.
// Every figure comes from a parameter file. The model testbench (scripts/model_bench.py)
// writes one from block simulations at one corner; none is set here.

`timescale 1ps / 1fs

// Parameter file: one "name value" pair a line, '#' starts a comment
package basim_model_params;

    localparam int COUNT = 13;
    string names [COUNT] = '{"vdac", "offset", "e_in_rest", "e_dac_rest", "trim_step",
                             "ct_c", "cb_c", "eps", "loop_gain", "tau_ns", "slew_v_per_ns",
                             "threshold_hi", "threshold_lo"};
    real values [COUNT];
    bit  seen [COUNT];

    function automatic int index_of(string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real get(string name);
        int i = index_of(name);
        if (i < 0 || !seen[i])
            $fatal(1, "model: parameter %s not loaded", name);
        return values[i];
    endfunction

    task automatic load(string path);
        int handle, count, i, line_number;
        string line, name, rest;
        real value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "model: %s line %0d is not 'name number': %s", path, line_number, line);
            i = index_of(name);
            if (i < 0)
                $fatal(1, "model: %s line %0d names an unknown parameter %s", path, line_number, name);
            if (seen[i])
                $fatal(1, "model: %s line %0d repeats %s", path, line_number, name);
            if (value != value)
                $fatal(1, "model: %s line %0d gives %s no number", path, line_number, name);
            values[i] = value;
            seen[i] = 1;
        end
        $fclose(handle);
        for (i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "model: %s lacks %s", path, names[i]);
    endtask

endpackage


// Two comparators against the ladder's thresholds, each with its own offset folded in.
// hi_n falls for vin above threshold_hi and lo_n for vin below threshold_lo, as in the
// sub-ADC, whose lower comparator has its inputs swapped. Both return high while the
// strobe is low. A comparator named in
// undecided keeps its reset level through the strobe, as a StrongARM that has not resolved.
module basim_subadc_model (
    input  real        vin,
    input  logic       strobe,
    input  logic [1:0] undecided,   // [1] upper, [0] lower
    output logic       hi_n,
    output logic       lo_n
);

    real threshold_hi = 0.125;
    real threshold_lo = -0.125;

    always @(strobe) begin
        if (strobe === 1'b1) begin
            hi_n = undecided[1] ? 1'b1 : !(vin > threshold_hi);
            lo_n = undecided[0] ? 1'b1 : !(vin < threshold_lo);
        end else begin
            hi_n = 1'b1;
            lo_n = 1'b1;
        end
    end

endmodule


// The stage law after Ashraf and Yavari, Section 4 (the compensated transfer function,
// their equation 8), with the closed-loop gain error of a finite loop gain T and what the
// compensation leaves (e_in_rest, e_dac_rest, from the testbench's own fit):
//
//   vres = offset + g (2 (1 + eps ct/4 - ct^2/2) + e_in_rest) vin
//                 - g (1 + 2 alpha eps + eps ct - 2 ct^2 + e_dac_rest + trim_step trim) D vdac
//
// with ct = Ct/C, alpha = Cb/C, eps = C2/C1 - 1 and g = T / (1 + T).
module basim_stage_model (
    input  real        vin,
    input  logic       p1,
    input  logic       pd,
    input  logic       p2,
    input  logic       sp,
    input  logic       sz,
    input  logic       sn,
    input  logic [2:0] trim,
    output real        vres,
    output int         digit
);

    real vdac, offset, e_in_rest, e_dac_rest, trim_step, ct, alpha, eps, loop_gain;
    real tau, slew;
    real held, target, start_time;
    bit  loaded = 0;

    function automatic real input_gain();
        real g = loop_gain / (1.0 + loop_gain);
        return g * (2.0 * (1.0 + eps * ct / 4.0 - ct * ct / 2.0) + e_in_rest);
    endfunction

    function automatic real dac_gain(logic [2:0] code);
        real g = loop_gain / (1.0 + loop_gain);
        return g * (1.0 + 2.0 * alpha * eps + eps * ct - 2.0 * ct * ct + e_dac_rest
                    + trim_step * code);
    endfunction

    // Output after a time t from zero towards target: slewing while the error exceeds
    // slew * tau, then a single pole.
    function automatic real settled(real target, real t);
        real knee = slew * tau;
        real error = target < 0 ? -target : target;
        real sign = target < 0 ? -1.0 : 1.0;
        real t_slew;
        if (error > knee) begin
            t_slew = (error - knee) / slew;
            if (t < t_slew)
                return sign * slew * t;
            return target - sign * knee * $exp(-(t - t_slew) / tau);
        end
        return target * (1.0 - $exp(-t / tau));
    endfunction

    task automatic configure();
        vdac = basim_model_params::get("vdac");
        offset = basim_model_params::get("offset");
        e_in_rest = basim_model_params::get("e_in_rest");
        e_dac_rest = basim_model_params::get("e_dac_rest");
        trim_step = basim_model_params::get("trim_step");
        ct = basim_model_params::get("ct_c");
        alpha = basim_model_params::get("cb_c");
        eps = basim_model_params::get("eps");
        loop_gain = basim_model_params::get("loop_gain");
        tau = basim_model_params::get("tau_ns") * 1e3;          // ps
        slew = basim_model_params::get("slew_v_per_ns") * 1e-3; // V/ps
        if (tau <= 0 || slew <= 0 || loop_gain <= 0 || vdac <= 0)
            $fatal(1, "model: tau, slew, loop gain and vdac must be positive");
        loaded = 1;
    endtask

    initial begin
        vres = 0.0;
        digit = 0;
    end

    always @(negedge p1)
        held = vin;

    // C2's charge is frozen when the gp/gn reset opens as pd falls, so a select that
    // moves later no longer changes the level. With no select on, C2 keeps the level
    // of the last conversion.
    always @(negedge pd) begin
        if (sp === 1'b1)
            digit = 1;
        else if (sn === 1'b1)
            digit = -1;
        else if (sz === 1'b1)
            digit = 0;
    end

    always @(posedge p2) begin
        if (!loaded)
            $fatal(1, "model: p2 before the parameters were loaded");
        target = offset + input_gain() * held - dac_gain(trim) * digit * vdac;
        start_time = $realtime;
        vres = 0.0;
    end

    always @(negedge p2)
        vres = settled(target, $realtime - start_time);

endmodule
