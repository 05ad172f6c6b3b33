// Counter gate sequencer

module count_window #(
    parameter int READ_DELAY = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [11:0] window,
    input  logic [12:0] count,
    output logic        count_clear,
    output logic        count_gate,
    output logic        done,
    output logic [12:0] value
);

    typedef enum logic [1:0] {IDLE, CLEAR, GATE, SETTLE} phase_t;

    phase_t      phase;
    logic [11:0] remaining;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            remaining   <= '0;
            count_clear <= 1'b0;
            count_gate  <= 1'b0;
            done        <= 1'b0;
            value       <= '0;
        end else begin
            done <= 1'b0;

            if (cancel) begin
                phase       <= IDLE;
                count_clear <= 1'b0;
                count_gate  <= 1'b0;
            end else begin
                case (phase)
                    // Clear for one cycle
                    IDLE: if (start) begin
                        phase       <= CLEAR;
                        count_clear <= 1'b1;
                    end

                    // Open the gate for exactly window cycles
                    CLEAR: begin
                        phase       <= GATE;
                        count_clear <= 1'b0;
                        count_gate  <= 1'b1;
                        remaining   <= window - 12'd1;
                    end

                    GATE: if (remaining == '0) begin
                        phase      <= SETTLE;
                        count_gate <= 1'b0;
                        remaining  <= 12'(READ_DELAY - 1);
                    end else begin
                        remaining <= remaining - 12'd1;
                    end

                    // Wait for the retimed gate and the ripple before reading
                    SETTLE: if (remaining == '0) begin
                        phase <= IDLE;
                        value <= count;
                        done  <= 1'b1;
                    end else begin
                        remaining <= remaining - 12'd1;
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
