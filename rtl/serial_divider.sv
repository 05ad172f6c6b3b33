// Restoring divider

module serial_divider #(
    parameter int WIDTH = 18
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

    logic [WIDTH-1:0]         remainder;
    logic [WIDTH-1:0]         shifter;
    logic [WIDTH-1:0]         denominator;
    logic [$clog2(WIDTH+1)-1:0] steps;
    logic                     running;
    logic [WIDTH:0]           trial;

    assign trial    = {remainder, shifter[WIDTH-1]} - {1'b0, denominator};
    assign quotient = shifter;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder   <= '0;
            shifter     <= '0;
            denominator <= '0;
            steps       <= '0;
            running     <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;

            // Load operands
            if (start) begin
                remainder   <= '0;
                shifter     <= dividend;
                denominator <= divisor;
                steps       <= ($clog2(WIDTH+1))'(WIDTH);
                running     <= 1'b1;

            // Shift in one quotient bit a cycle
            end else if (running) begin
                if (!trial[WIDTH]) begin
                    remainder <= trial[WIDTH-1:0];
                    shifter   <= {shifter[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= {remainder[WIDTH-2:0], shifter[WIDTH-1]};
                    shifter   <= {shifter[WIDTH-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
                if (steps == 1) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end
            end
        end
    end

endmodule
