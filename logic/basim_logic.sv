// BASIM sub-ADC decode
// The two comparator outputs (active low) are decoded into the DAC selects
// sp, sz and sn, which are asserted only while pdd is high and rst_n is high.
// sz also covers a comparator that is still undecided, so every cycle loads a
// valid DAC level. The upper comparator has priority, so sp and sn are never on
// together. The decision D is stored as code = D + 1 on the rising edge of p2,
// and rst_n forces the D = 0 code (1).

module basim_logic (
    input  logic       hi_n,
    input  logic       lo_n,
    input  logic       pdd,
    input  logic       p2,
    input  logic       rst_n,
    output logic       sp,
    output logic       sz,
    output logic       sn,
    output logic [1:0] code
);

    // DAC selects
    // rst_n gates them too, so that no DAC level is selected in reset even while
    // the comparators and phases are still unknown.
    logic load;
    assign load = pdd & rst_n;
    assign sp = load & ~hi_n;
    assign sn = load & hi_n & ~lo_n;
    assign sz = load & hi_n & lo_n;

    // Code register
    always_ff @(posedge p2 or negedge rst_n) begin
        if (!rst_n)
            code <= 2'd1;
        else if (!hi_n)
            code <= 2'd2;
        else if (!lo_n)
            code <= 2'd0;
        else
            code <= 2'd1;
    end

endmodule
