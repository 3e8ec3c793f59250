// Self-checking testbench of basim_logic between the sub-ADC and stage models

`timescale 1ps / 1fs

module basim_logic_tb;

    import basim_model_params::*;

    // conversion timing, ps from the start of p1's gap
    localparam realtime PERIOD = 100000;
    localparam realtime P1_RISE = 1600;
    localparam realtime P1_FALL = 25200;
    localparam realtime PD_RISE = 26600;
    localparam realtime PD_FALL = 50200;
    localparam realtime P2_RISE = 52400;
    localparam realtime SETTLE = 1;

    localparam real RESIDUE_TOLERANCE = 1e-3;

    // reset cases
    typedef enum int {
        NO_RESET, RESET_IN_P1, RESET_IN_PD, RESET_IN_PDD_TAIL, RESET_OVER_P2_RISE,
        RESET_IN_P2, RESET_OVER_PD
    } reset_case_t;

    real         vin = 0.0;
    logic        p1 = 0, pd = 0, pdd = 0, p2 = 0, strobe = 0, decide = 0;
    logic        rst_n;
    logic [1:0]  undecided = 2'b00;
    logic [2:0]  trim = 3'd0;
    logic        hi_n, lo_n, sp, sz, sn;
    logic [1:0]  code;
    real         vres;
    int          digit;

    basim_subadc_model subadc (
        .vin(vin), .strobe(decide), .undecided(undecided), .hi_n(hi_n), .lo_n(lo_n)
    );

    basim_logic dut (
        .hi_n(hi_n), .lo_n(lo_n), .pd(pd), .pdd(pdd), .p2(p2), .rst_n(rst_n),
        .sp(sp), .sz(sz), .sn(sn), .code(code)
    );

    basim_stage_model stage (
        .vin(vin), .p1(p1), .pd(pd), .p2(p2), .sp(sp), .sz(sz), .sn(sn), .trim(trim),
        .vres(vres), .digit(digit)
    );

    integer seed = 17;
    int failures = 0;
    int checks = 0;
    real vdac;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    // decision D from the comparator outputs, the upper comparator first
    function automatic int decision(logic hi, logic lo);
        if (hi === 1'b0)
            return 1;
        if (lo === 1'b0)
            return -1;
        return 0;
    endfunction

    // Conversion in flight
    real         conversion_vin;
    logic [1:0]  conversion_undecided;
    reset_case_t conversion_reset;
    bit          conversion_late;   // the comparators decide after pd falls
    bit          selected;          // a select rose with rst_n high in this pdd
    int          digit_expected;
    bit          digit_valid;
    real         residue_vin;
    bit          residue_valid;
    bit          code_valid;        // no reset from p2 rising to the residue check

    // Comparator levels as pd falls, which the selects, the code and C2 must follow
    logic        held_hi_n, held_lo_n;

    always @(pd or hi_n or lo_n)
        if (pd === 1'b1) begin
            held_hi_n = hi_n;
            held_lo_n = lo_n;
        end

    // Coverage
    int outcome_count [4];
    int reset_count [7];
    int in_pdd_count, before_pdd_fall_count, after_pdd_fall_count;

    // Comparator outputs against vin, once they have decided
    always @(posedge p2) begin
        #SETTLE;
        begin
            check(hi_n === (conversion_undecided[1] || !decide ? 1'b1
                            : !(conversion_vin > subadc.threshold_hi)),
                  $sformatf("sub-ADC model: hi_n %b at vin %0.4f V (undecided %b, decided %b)",
                            hi_n, conversion_vin, conversion_undecided, decide));
            check(lo_n === (conversion_undecided[0] || !decide ? 1'b1
                            : !(conversion_vin < subadc.threshold_lo)),
                  $sformatf("sub-ADC model: lo_n %b at vin %0.4f V (undecided %b, decided %b)",
                            lo_n, conversion_vin, conversion_undecided, decide));
        end
    end

    // DAC selects after every change of the logic's inputs or outputs
    always begin
        @(sp or sz or sn or pd or pdd or rst_n or hi_n or lo_n);
        #SETTLE;
        // Icarus 13 miscounts $countones and $isunknown on a concatenation here.
        check(!((sp && sz) || (sp && sn) || (sz && sn)),
              $sformatf("two DAC selects at once: sp %b sz %b sn %b", sp, sz, sn));
        check((^{sp, sz, sn}) !== 1'bx,
              $sformatf("unknown DAC select: sp %b sz %b sn %b", sp, sz, sn));
        if (rst_n !== 1'b1)
            check({sp, sz, sn} === 3'b000,
                  $sformatf("DAC select in reset: sp %b sz %b sn %b", sp, sz, sn));
        else if (pdd !== 1'b1)
            check({sp, sz, sn} === 3'b000,
                  $sformatf("DAC select outside pdd: sp %b sz %b sn %b", sp, sz, sn));
        else
            check({sp, sz, sn} === {!held_hi_n, held_hi_n && held_lo_n, held_hi_n && !held_lo_n},
                  $sformatf("DAC selects sp %b sz %b sn %b for hi_n %b lo_n %b held in pd",
                            sp, sz, sn, held_hi_n, held_lo_n));
        if (conversion_late && rst_n === 1'b1 && pdd === 1'b1)
            check({sp, sz, sn} === 3'b010,
                  $sformatf("DAC selects sp %b sz %b sn %b after a decision too late for pd",
                            sp, sz, sn));
        if (rst_n === 1'b1 && pdd === 1'b1 && (sp || sz || sn))
            selected = 1;
    end

    // Code register: loads D + 1 on p2, 1 in reset, and holds otherwise
    realtime last_p2_rise = -1;
    realtime last_reset = -1;

    always @(posedge p2) begin
        last_p2_rise = $realtime;
        digit_expected = decision(held_hi_n, held_lo_n);
        residue_vin = conversion_vin;
        residue_valid = digit_valid;
        code_valid = rst_n === 1'b1;
        outcome_count[{held_hi_n, held_lo_n}]++;
        if (rst_n === 1'b1) begin
            #SETTLE;
            check(code === 2'(digit_expected + 1),
                  $sformatf("code %b after p2 for hi_n %b lo_n %b held in pd, expected %0d",
                            code, held_hi_n, held_lo_n, digit_expected + 1));
            if (conversion_late)
                check(code === 2'd1,
                      $sformatf("code %b after a decision too late for pd, expected 1", code));
        end else begin
            #SETTLE;
            check(code === 2'd1, $sformatf("code %b after p2 in reset, expected 1", code));
        end
    end

    always @(negedge rst_n) begin
        last_reset = $realtime;
        code_valid = 0;
        #SETTLE;
        check(code === 2'd1, $sformatf("code %b in reset, expected 1", code));
    end

    always @(code) begin
        check($realtime == last_p2_rise || rst_n !== 1'b1,
              $sformatf("code changed to %b with no p2 edge or reset", code));
    end

    // Stage model: the digit follows the selects as pd falls, the residue the digit
    // and the code
    always @(negedge pdd) begin
        #SETTLE;
        digit_valid = selected;
        if (selected)
            check(digit == decision(held_hi_n, held_lo_n),
                  $sformatf("stage model digit %0d for hi_n %b lo_n %b held in pd",
                            digit, held_hi_n, held_lo_n));
    end

    function automatic bit near(real value, real expected);
        return value - expected < RESIDUE_TOLERANCE && expected - value < RESIDUE_TOLERANCE;
    endfunction

    always @(negedge p2) begin
        real expected;
        #SETTLE;
        if (residue_valid) begin
            expected = 2.0 * residue_vin - digit_expected * vdac;
            check(near(vres, expected),
                  $sformatf("residue %0.5f V at vin %0.4f V with D %0d, expected %0.5f V",
                            vres, residue_vin, digit_expected, expected));
            if (code_valid) begin
                expected = 2.0 * residue_vin - (int'(code) - 1) * vdac;
                check(near(vres, expected),
                      $sformatf("residue %0.5f V at vin %0.4f V does not match code %0d",
                                vres, residue_vin, code));
            end
        end
    end

    // One conversion: p1, pd and pdd, then p2, with the comparators deciding
    // decision_delay after p1 falls and pdd lagging pd by pdd_delay.
    task automatic convert(input real level, input logic [1:0] undecided_mask,
                           input realtime decision_delay, input realtime pdd_delay,
                           input reset_case_t reset_case);
        realtime reset_at, release_at;

        // A decision exactly at pd's fall races the latch; move it off by a step.
        if (P1_FALL + decision_delay == PD_FALL)
            decision_delay += 1;

        conversion_vin = level;
        conversion_undecided = undecided_mask;
        conversion_reset = reset_case;
        conversion_late = P1_FALL + decision_delay > PD_FALL;
        selected = 0;
        reset_count[reset_case]++;
        if (P1_FALL + decision_delay > PD_FALL + pdd_delay)
            after_pdd_fall_count++;
        else if (conversion_late)
            before_pdd_fall_count++;
        else if (P1_FALL + decision_delay > PD_RISE + pdd_delay)
            in_pdd_count++;

        case (reset_case)
            RESET_IN_P1:        begin reset_at = 10000;                      release_at = 20000; end
            RESET_IN_PD:        begin reset_at = 44000;                      release_at = 46000; end
            RESET_IN_PDD_TAIL:  begin reset_at = PD_FALL + pdd_delay / 2;    release_at = PD_FALL + 1500; end
            RESET_OVER_P2_RISE: begin reset_at = PD_FALL + pdd_delay / 2;    release_at = 60000; end
            RESET_IN_P2:        begin reset_at = 70000;                      release_at = 80000; end
            RESET_OVER_PD:      begin reset_at = P1_FALL - 7700;             release_at = 60000; end
            default:            begin reset_at = -1;                         release_at = -1; end
        endcase

        vin = level;
        undecided = undecided_mask;
        fork
            begin
                #(P1_RISE) p1 = 1; strobe = 0; decide = 0;
                #(P1_FALL - P1_RISE) p1 = 0; strobe = 1;
            end
            begin
                #(P1_FALL + decision_delay) decide = 1;
            end
            begin
                #(PD_RISE) pd = 1;
                #(PD_FALL - PD_RISE) pd = 0;
            end
            begin
                #(PD_RISE + pdd_delay) pdd = 1;
                #(PD_FALL - PD_RISE) pdd = 0;
            end
            begin
                #(P2_RISE) p2 = 1;
                #(PERIOD - P2_RISE) p2 = 0;
            end
            if (reset_at >= 0) begin
                #(reset_at) rst_n = 0;
                #(release_at - reset_at) rst_n = 1;
            end
        join
    endtask

    // Levels around both thresholds and the ends of the input range
    real levels [9] = '{-0.5, -0.3, -0.126, -0.124, 0.0, 0.124, 0.126, 0.3, 0.5};

    initial begin
        string path;
        real level;
        realtime decision_delay, pdd_delay;
        reset_case_t reset_case;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE");
        load(path);
        stage.configure();
        vdac = get("vdac");
        subadc.threshold_hi = get("threshold_hi");
        subadc.threshold_lo = get("threshold_lo");

        // The first conversion runs in reset, as after power-up.
        #(100) rst_n = 0;
        convert(0.3, 2'b00, 200, 600, NO_RESET);
        #(P1_RISE) rst_n = 1;
        #(PERIOD - P1_RISE);

        // every level with every undecided comparator
        for (int mask = 0; mask < 4; mask++)
            foreach (levels[i])
                convert(levels[i], mask[1:0], 300, 600, NO_RESET);

        // Swapped thresholds give the outcome that sane comparators never give:
        // both low, which the upper comparator's priority must resolve to D = +1.
        subadc.threshold_hi = -0.1;
        subadc.threshold_lo = 0.1;
        convert(-0.05, 2'b00, 300, 600, NO_RESET);
        convert(0.0, 2'b00, 300, 600, NO_RESET);
        convert(0.05, 2'b00, 2500, 300, NO_RESET);
        convert(0.0, 2'b01, 300, 600, NO_RESET);
        subadc.threshold_hi = get("threshold_hi");
        subadc.threshold_lo = get("threshold_lo");

        // Late decisions arrive while pdd is high, so the select moves from sz.
        foreach (levels[i])
            convert(levels[i], 2'b00, 2500, 300, NO_RESET);

        // Decisions after pd falls come too late for C2 and must leave sz and code 1:
        // between the falls of pd and pdd, after pdd's fall, and after p2 rises.
        foreach (levels[i]) begin
            convert(levels[i], 2'b00, PD_FALL - P1_FALL + 400, 1000, NO_RESET);
            convert(levels[i], 2'b00, PD_FALL - P1_FALL + 100, 300, NO_RESET);
            convert(levels[i], 2'b00, PD_FALL - P1_FALL + 1500, 300, NO_RESET);
            convert(levels[i], 2'b00, P2_RISE - P1_FALL + 500, 600, NO_RESET);
        end

        // rst_n in every phase, at each decision
        for (int r = RESET_IN_P1; r <= RESET_OVER_PD; r++)
            foreach (levels[i]) begin
                reset_case = reset_case_t'(r);
                convert(levels[i], 2'b00, 300, 600, reset_case);
            end

        // random back-to-back conversions across the pdd delay range, some decisions
        // landing after pd
        for (int n = 0; n < 200; n++) begin
            level = (int'($unsigned($random(seed)) % 1001) - 500) / 1000.0;
            decision_delay = 100 + $unsigned($random(seed)) % 15000;
            pdd_delay = 300 + $unsigned($random(seed)) % 701;
            convert(level, 2'b00, decision_delay, pdd_delay, NO_RESET);
        end

        // coverage of the bench itself
        for (int outcome = 0; outcome < 4; outcome++)
            check(outcome_count[outcome] > 0,
                  $sformatf("bench: outcome hi_n %b lo_n %b never driven", outcome[1], outcome[0]));
        for (int r = RESET_IN_P1; r <= RESET_OVER_PD; r++)
            check(reset_count[r] > 0, $sformatf("bench: reset case %0d never driven", r));
        check(in_pdd_count > 0, "bench: no decision arrived in pdd");
        check(before_pdd_fall_count > 0, "bench: no decision arrived between the falls of pd and pdd");
        check(after_pdd_fall_count > 0, "bench: no decision arrived after pdd fell");

        $display("logic testbench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
