// Frame sequencer for the karcv readout. A 9-bit counter on clk runs one frame
// every 512 carrier cycles; amp_rst is asserted during count 0 and blank from
// count 0 to 16, both also while rst_n is low. range_lo is synchronised and taken
// on the falling clk edge inside count 0; a change of range restarts the frame.

`timescale 1ns/1ps

module karcv_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic range_lo,
    output logic amp_rst,
    output logic blank,
    output logic range_q,
    output logic valid
);

    localparam int unsigned FRAME_LAST = 511;
    localparam int unsigned BLANK_LAST = 16;

    logic [8:0] count;
    logic       range_meta;
    logic       range_sync;

    // range synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else begin
            range_meta <= range_lo;
            range_sync <= range_meta;
        end
    end

    // frame counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (range_sync != range_q)
            count <= '0;
        else if (count == FRAME_LAST[8:0])
            count <= '0;
        else
            count <= count + 9'd1;
    end

    // Range is taken on the falling edge inside count 0, so the Ci switches move
    // strictly inside the reset and never on the edge that starts it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            range_q <= 1'b0;
        else if (count == 9'd0)
            range_q <= range_sync;
    end

    assign amp_rst = !rst_n || (count == 9'd0);
    assign blank   = !rst_n || (count <= BLANK_LAST[8:0]);
    assign valid   = !blank;

endmodule
