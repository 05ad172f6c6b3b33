// Control voltage flag filter

module monitor_filter #(
    parameter int PERSIST = 125
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic vctrl_high,
    input  logic vctrl_low,
    output logic act_high,
    output logic act_low
);

    localparam int RUN_BITS = $clog2(PERSIST + 1);

    logic                high_q, low_q;
    logic [RUN_BITS-1:0] high_run, low_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_q   <= 1'b0;
            low_q    <= 1'b0;
            high_run <= '0;
            low_run  <= '0;
            act_high <= 1'b0;
            act_low  <= 1'b0;
        end else begin
            high_q   <= vctrl_high;
            low_q    <= vctrl_low;
            act_high <= 1'b0;
            act_low  <= 1'b0;

            // Count how long each flag has stayed set
            if (!enable || !high_q) begin
                high_run <= '0;
            end else if (high_run == RUN_BITS'(PERSIST - 1)) begin
                high_run <= '0;
                act_high <= 1'b1;
            end else begin
                high_run <= high_run + 1'b1;
            end

            if (!enable || !low_q) begin
                low_run <= '0;
            end else if (low_run == RUN_BITS'(PERSIST - 1)) begin
                low_run <= '0;
                act_low <= 1'b1;
            end else begin
                low_run <= low_run + 1'b1;
            end
        end
    end

endmodule
