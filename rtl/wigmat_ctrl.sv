// ============================================================================
// wigmat_ctrl.sv: bank code counter stepped by the detector decision
// ============================================================================
`timescale 1ns / 1ps

module wigmat_ctrl (
    input  logic       EN,
    input  logic       RST_N,
    input  logic       READY,
    input  logic       DEC,
    output logic [3:0] CODE
);

    // READY comes from the bias cell, asynchronous to EN
    logic ready_meta, ready_sync;

    always_ff @(negedge EN or negedge RST_N) begin
        if (!RST_N) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= READY;
            ready_sync <= ready_meta;
        end
    end

    // DEC high means inductive: one code down; low means capacitive: one up
    always_ff @(negedge EN or negedge RST_N) begin
        if (!RST_N)
            CODE <= 4'd0;
        else if (!ready_sync)
            CODE <= 4'd0;
        else if (DEC && CODE != 4'd0)
            CODE <= CODE - 4'd1;
        else if (!DEC && CODE != 4'd15)
            CODE <= CODE + 4'd1;
    end

endmodule
