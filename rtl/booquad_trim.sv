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
    output logic [2:0] q_code
);

    logic [7:0] shifted;
    logic [7:0] held;
    logic [2:0] bit_count;

    // Shift on sclk, or copy the word when sload is high at the edge
    // A load edge shifts nothing, so the strobe can overlap a ninth clock without moving the word.
    // The shift register resets to the typical word too, so a strobe before any frame keeps those codes.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shifted <= {RESET_CAP_CODE, RESET_Q_CODE};
            held <= {RESET_CAP_CODE, RESET_Q_CODE};
            bit_count <= 3'd0;
        end else if (sload) begin
            held <= shifted;
            bit_count <= 3'd0;
        end else begin
            shifted <= {shifted[6:0], sdi};
            bit_count <= bit_count + 3'd1;
        end
    end

    // Read back the held codes, most significant bit first
    assign sdo = held[3'd7 - bit_count];
    assign cap_code = held[7:3];
    assign q_code = held[2:0];

endmodule
