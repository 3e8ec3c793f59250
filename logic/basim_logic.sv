// BASIM sub-ADC decode
// The two comparator outputs (active low) pass a latch that is transparent while pd
// is high and closes as pd falls, when the gp/gn reset opens and C2's charge is
// frozen. The DAC selects sp, sz and sn are decoded from the latch and asserted only
// while pdd and rst_n are high, and the same latched decision is stored as
// code = D + 1 when p2 rises. A comparator that has not decided by pd's fall leaves
// sz and code 1, and the upper comparator has priority, so sp and sn are never on
// together. rst_n forces code 1.

module basim_logic (
    input  logic       hi_n,
    input  logic       lo_n,
    input  logic       pd,
    input  logic       pdd,
    input  logic       p2,
    input  logic       rst_n,
    output logic       sp,
    output logic       sz,
    output logic       sn,
    output logic [1:0] code
);

    // Decision latch
    // It has no reset because the phase generator always runs pd before the first p2
    // after a reset, and the selects and code are forced by rst_n on their own.
    logic hi_held_n, lo_held_n;

    always_latch begin
        if (pd) begin
            hi_held_n <= hi_n;
            lo_held_n <= lo_n;
        end
    end

    // DAC selects
    // rst_n gates them too, so that no DAC level is selected in reset even while
    // the comparators and phases are still unknown.
    logic load;
    assign load = pdd & rst_n;
    assign sp = load & ~hi_held_n;
    assign sn = load & hi_held_n & ~lo_held_n;
    assign sz = load & hi_held_n & lo_held_n;

    // Code register
    always_ff @(posedge p2 or negedge rst_n) begin
        if (!rst_n)
            code <= 2'd1;
        else if (!hi_held_n)
            code <= 2'd2;
        else if (!lo_held_n)
            code <= 2'd0;
        else
            code <= 2'd1;
    end

endmodule
