// ============================================================================
// load_model.sv: behavioural detector and bank for the counter bench
// ============================================================================
`timescale 1ns / 1ps

module load_model (
    input  logic       EN,
    input  logic [3:0] CODE,
    output logic       DEC
);

    // set per case
    int          flip = 8;
    int unsigned rate = 500;
    int unsigned seed = 1;

    realtime     changed = 0;
    logic        decision;

    initial DEC = 1'b0;

    // The reactance left at the flip code is below the latch's resolution,
    // so the call there is drawn at random (rate in per mille of inductive
    // calls). One code away the call is certain, which keeps the dither
    // within one code of the flip.
    always @(posedge EN) begin
        if ($isunknown(CODE))
            decision = 1'bx;
        else if (int'(CODE) > flip)
            decision = 1'b1;
        else if (int'(CODE) < flip)
            decision = 1'b0;
        else
            decision = $urandom(seed) % 1000 < rate;

        // latch regeneration
        #4;
        changed = $realtime;
        DEC = decision;
    end

endmodule
