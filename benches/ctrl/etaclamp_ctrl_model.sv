// Reference model of etaclamp_ctrl for the testbenches

`timescale 1ns / 1ps

module etaclamp_ctrl_model (
    input  logic en,
    input  logic ready_b,
    output logic en_i,
    output logic en_n,
    output logic ready
);

    // An unknown or floating ready_b only matters while enabled
    always_comb begin
        case (en)
            1'b0: begin
                en_i  = 1'b0;
                en_n  = 1'b1;
                ready = 1'b0;
            end
            1'b1: begin
                en_i = 1'b1;
                en_n = 1'b0;
                case (ready_b)
                    1'b0:    ready = 1'b0;
                    1'b1:    ready = 1'b1;
                    default: ready = 1'bx;
                endcase
            end
            default: begin
                en_i  = 1'bx;
                en_n  = 1'bx;
                ready = 1'bx;
            end
        endcase
    end

endmodule
