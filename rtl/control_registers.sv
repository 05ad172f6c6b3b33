// Register block

module control_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic [4:0] band,
    input  logic [4:0] pump_code,
    input  logic [4:0] status,
    output logic       start,
    output logic       single_bias,
    output logic       manual,
    output logic [3:0] ratio,
    output logic       reg_bypass,
    output logic       band_write,
    output logic       pump_write,
    output logic [4:0] write_code
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] BAND    = 3'd1;
    localparam logic [2:0] PUMP    = 3'd2;
    localparam logic [2:0] STATUS  = 3'd3;
    localparam logic [2:0] SUPPLY  = 3'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            single_bias <= 1'b0;
            manual      <= 1'b0;
            ratio       <= 4'd8;
            reg_bypass  <= 1'b0;
            band_write  <= 1'b0;
            pump_write  <= 1'b0;
            write_code  <= '0;
            rdata       <= '0;
        end else begin
            start      <= 1'b0;
            band_write <= 1'b0;
            pump_write <= 1'b0;

            // Decode writes
            if (we) begin
                write_code <= wdata[4:0];
                case (addr)
                    CONTROL: begin
                        start       <= wdata[0];
                        single_bias <= wdata[1];
                        manual      <= wdata[2];
                        ratio       <= wdata[7:4];
                    end
                    BAND:    band_write <= 1'b1;
                    PUMP:    pump_write <= 1'b1;
                    SUPPLY:  reg_bypass <= wdata[0];
                    default: ;
                endcase
            end

            // Register the read data
            case (addr)
                CONTROL: rdata <= {ratio, 1'b0, manual, single_bias, 1'b0};
                BAND:    rdata <= {3'b000, band};
                PUMP:    rdata <= {3'b000, pump_code};
                STATUS:  rdata <= {3'b000, status};
                SUPPLY:  rdata <= {7'b0000000, reg_bypass};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
