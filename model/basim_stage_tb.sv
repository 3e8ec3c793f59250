// Model testbench: one conversion for each stimulus line "vin trim", through the sub-ADC
// model, the decision logic and the stage model, writing "vin digit vres" for each.
// +params=FILE +stimulus=FILE +out=FILE

`timescale 1ps / 1fs

module basim_stage_tb;

    import basim_model_params::*;

    real vin, vres;
    int digit;
    logic p1 = 0, pd = 0, pdd = 0, p2 = 0, strobe = 0, rst_n = 0;
    logic [2:0] trim = 0;
    logic hi_n, lo_n, sp, sz, sn;
    logic [1:0] code;

    basim_subadc_model subadc (.vin(vin), .strobe(strobe), .undecided(2'b00), .hi_n(hi_n), .lo_n(lo_n));
    basim_logic logic_block (.hi_n(hi_n), .lo_n(lo_n), .pd(pd), .pdd(pdd), .p2(p2), .rst_n(rst_n),
                             .sp(sp), .sz(sz), .sn(sn), .code(code));
    basim_stage_model stage (.vin(vin), .p1(p1), .pd(pd), .p2(p2), .sp(sp), .sz(sz), .sn(sn),
                             .trim(trim), .vres(vres), .digit(digit));

    // one conversion of 100 ns: p1 in slots 0 to 2, pd in slot 3, p2 in slots 4 to 7,
    // with the edge gaps of the phase generator
    task automatic convert(real value, int code_in);
        vin = value;
        trim = code_in[2:0];
        p1 = 1;
        #36500 p1 = 0;
        #1300 pd = 1; strobe = 1;
        #300 pdd = 1;
        #10900 pd = 0;
        #600 pdd = 0;
        #200 strobe = 0;
        #1100 p2 = 1;
        #47400 p2 = 0;
        #1700;
    endtask

    initial begin
        string params_path, stimulus_path, out_path, line;
        int stimulus, out, count, code_in, conversions;
        real value;

        if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("stimulus=%s", stimulus_path)
            || !$value$plusargs("out=%s", out_path))
            $fatal(1, "model testbench: give +params, +stimulus and +out");
        load(params_path);
        stage.configure();
        subadc.threshold_hi = get("threshold_hi");
        subadc.threshold_lo = get("threshold_lo");

        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "model testbench: cannot open %s", stimulus_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model testbench: cannot write %s", out_path);

        #1000 rst_n = 1;
        conversions = 0;
        while (!$feof(stimulus)) begin
            line = "";
            if ($fgets(line, stimulus) == 0)
                break;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%f %d", value, code_in);
            if (count != 2 || code_in < 0 || code_in > 7)
                $fatal(1, "model testbench: stimulus line is not 'vin trim': %s", line);
            convert(value, code_in);
            $fdisplay(out, "%.9e %0d %.9e", value, digit, vres);
            conversions++;
        end
        $fclose(stimulus);
        $fclose(out);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
