// Frame sequencer for the karcv readout. A 9-bit counter on clk runs one frame
// every 512 carrier cycles. We reset the amplifier in count 0, blank the output
// to count 16 and raise valid from count 48, once the filter has settled again.
// Every output is a flip-flop loaded from the next count, so a carry never glitches it.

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

    localparam logic [8:0] FRAME_LAST = 9'd511;
    localparam logic [8:0] BLANK_LAST = 9'd16;
    localparam logic [8:0] VALID_FIRST = 9'd48;

    logic [8:0] count;
    logic [8:0] count_next;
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

    // next count
    always_comb begin
        if (range_sync != range_q || count == FRAME_LAST)
            count_next = 9'd0;
        else
            count_next = count + 9'd1;
    end

    // counter and registered decodes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 9'd0;
            amp_rst <= 1'b1;
            blank   <= 1'b1;
            valid   <= 1'b0;
        end else begin
            count   <= count_next;
            amp_rst <= count_next == 9'd0;
            blank   <= count_next <= BLANK_LAST;
            valid   <= count_next >= VALID_FIRST;
        end
    end

    // The range is taken on the falling edge inside count 0, so the Ci switches
    // move strictly inside the reset and never on the edge that starts it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            range_q <= 1'b0;
        else if (count == 9'd0)
            range_q <= range_sync;
    end

endmodule
