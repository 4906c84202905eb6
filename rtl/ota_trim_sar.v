// SAR search of the OTA's offset trim code. A rising edge of start asserts cal, which shorts the
// amplifier's inputs, and the trim bits are then decided from the MSB down, one per bit period of
// SETTLE_CYCLES clocks, on the comparator sampled at the end of the period. After the LSB the code
// stays on trim, cal falls and done is held until the next start.

`default_nettype none

module ota_trim_sar #(
    parameter integer SETTLE_CYCLES = 5
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       comp,
    output reg  [4:0] trim,
    output reg        cal,
    output reg        done
);

    localparam integer COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam integer LAST = SETTLE_CYCLES - 1;

    reg [4:0]             probe;
    reg [COUNT_WIDTH-1:0] count;
    reg                   start_q;

    // rst_n clears asynchronously
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= 5'b10000;
            cal     <= 1'b0;
            done    <= 1'b0;
            probe   <= 5'b00000;
            count   <= {COUNT_WIDTH{1'b0}};
            start_q <= 1'b0;
        end else begin
            start_q <= start;

            // a start edge while cal is high is ignored
            if (start && !start_q && !cal) begin
                trim  <= 5'b10000;
                probe <= 5'b10000;
                count <= {COUNT_WIDTH{1'b0}};
                cal   <= 1'b1;
                done  <= 1'b0;
            end else if (cal) begin
                if (count != LAST[COUNT_WIDTH-1:0]) begin
                    count <= count + 1'b1;
                end else begin
                    count <= {COUNT_WIDTH{1'b0}};
                    probe <= probe >> 1;

                    // A higher code steers more DAC current into n1p, which lowers outp through
                    // M6 and raises outn, so comp high means the code is still too low and the
                    // bit is kept.
                    if (comp)
                        trim <= trim | (probe >> 1);
                    else
                        trim <= (trim & ~probe) | (probe >> 1);

                    if (probe[0]) begin
                        cal  <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
