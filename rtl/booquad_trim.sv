// booquad trim register

`timescale 1ns / 1ps

module booquad_trim #(
    parameter logic [4:0] RESET_CAP_CODE = 5'd13,
    parameter logic [2:0] RESET_Q_CODE = 3'd4
) (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sload,
    output logic       sdo,
    output logic [4:0] cap_code,
    output logic [2:0] q_code,
    output logic       observe
);

    // Frame lengths for observe
    localparam logic [3:0] TESTER_BITS = 4'd9;
    localparam logic [3:0] MANY_BITS = 4'd10;

    logic [8:0] shifted;
    logic [7:0] held;
    logic held_observe;
    logic [2:0] bit_count;
    logic [3:0] shift_count;

    // Shift on sclk, or copy the word when sload is high at the edge
    // A load edge shifts nothing, so the strobe can overlap a ninth clock without moving the word.
    // The shift register resets to the typical word too, so a strobe before any frame keeps those codes.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shifted <= {1'b0, RESET_CAP_CODE, RESET_Q_CODE};
            held <= {RESET_CAP_CODE, RESET_Q_CODE};
            bit_count <= 3'd0;
        end else if (sload) begin
            held <= shifted[7:0];
            bit_count <= 3'd0;
        end else begin
            shifted <= {shifted[7:0], sdi};
            bit_count <= bit_count + 3'd1;
        end
    end

    // Hold observe outside the code word
    // Only a load after exactly nine shifted bits since the last load or reset takes observe, from
    // the first of them. Any other count clears it, because the host's 8-bit frame must never set
    // it. shift_count stops at ten to keep a long run of clocks from counting as nine again.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            held_observe <= 1'b0;
            shift_count <= 4'd0;
        end else if (sload) begin
            held_observe <= shift_count == TESTER_BITS && shifted[8];
            shift_count <= 4'd0;
        end else if (shift_count != MANY_BITS) begin
            shift_count <= shift_count + 4'd1;
        end
    end

    // Read back the held codes, most significant bit first, or observe while sload is high
    // observe is not read as a ninth bit, because readbacks that follow each other without a load
    // must each start at the top bit of the word. sload high with sclk idle loads nothing.
    assign sdo = sload ? held_observe : held[3'd7 - bit_count];
    assign cap_code = held[7:3];
    assign q_code = held[2:0];
    assign observe = held_observe;

endmodule
