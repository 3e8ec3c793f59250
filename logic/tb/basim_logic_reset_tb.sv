// Reset test of basim_logic: rst_n low must give known outputs whatever the other inputs

`timescale 1ps / 1fs

module basim_logic_reset_tb;

    localparam realtime STEP = 1000;

    logic       hi_n, lo_n, pd, pdd, p2, rst_n;
    logic       sp, sz, sn;
    logic [1:0] code;

    basim_logic dut (
        .hi_n(hi_n), .lo_n(lo_n), .pd(pd), .pdd(pdd), .p2(p2), .rst_n(rst_n),
        .sp(sp), .sz(sz), .sn(sn), .code(code)
    );

    int failures = 0;
    int checks = 0;
    bit armed = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic check_outputs(input string when, input logic [4:0] expected);
        check({sp, sz, sn, code} === expected,
              $sformatf("%s: sp %b sz %b sn %b code %b, expected %b", when, sp, sz, sn, code,
                        expected));
    endtask

    // From the first reset on, no output may be unknown.
    always begin
        @(sp or sz or sn or code or armed);
        #1;
        if (armed)
            check((^{sp, sz, sn, code}) !== 1'bx,
                  $sformatf("unknown output: sp %b sz %b sn %b code %b", sp, sz, sn, code));
    end

    initial begin
        hi_n = 1'bx;
        lo_n = 1'bx;
        pd = 1'bx;
        pdd = 1'bx;
        p2 = 1'bx;
        rst_n = 1'bx;

        #STEP rst_n = 0;
        #STEP armed = 1;
        check_outputs("rst_n low, every other input unknown", 5'b000_01);

        // clock and phase inputs moving through x while in reset
        p2 = 1;
        #STEP check_outputs("in reset after p2 rose from x", 5'b000_01);
        p2 = 1'bx;
        #STEP check_outputs("in reset after p2 fell to x", 5'b000_01);
        pd = 1;
        pdd = 1;
        #STEP check_outputs("in reset with pd and pdd high", 5'b000_01);
        hi_n = 0;
        lo_n = 0;
        #STEP check_outputs("in reset with pd and pdd high and both comparators low", 5'b000_01);
        pd = 1'bx;
        pdd = 1'bx;
        hi_n = 1'bx;
        lo_n = 1'bx;

        // idle inputs, then release
        #STEP;
        hi_n = 1;
        lo_n = 1;
        pd = 0;
        pdd = 0;
        p2 = 0;
        #STEP rst_n = 1;
        #STEP check_outputs("after reset with idle inputs", 5'b000_01);

        // one conversion with D = +1
        hi_n = 0;
        #STEP pd = 1;
        #STEP pdd = 1;
        #STEP check_outputs("pdd high with hi_n low", 5'b100_01);
        pd = 0;
        #STEP pdd = 0;
        #STEP p2 = 1;
        #STEP check_outputs("after p2 with hi_n low", 5'b000_10);
        p2 = 0;
        #STEP;

        $display("reset test: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
