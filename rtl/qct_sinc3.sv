module qct_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    input  logic        [2:0]  ratio,
    output logic signed [25:0] data_out,
    output logic               valid
);

    logic        [7:0]  last_phase;
    logic        [7:0]  phase;
    logic               primed;
    logic               take;
    logic        [1:0]  stage;
    logic signed [25:0] integrator1, integrator2, integrator3;
    logic signed [25:0] delay1, delay2, delay3;
    logic signed [25:0] comb1, comb2;

    // edge 2 after reset captures an empty filter: it only sets primed
    assign take = primed && (phase == 8'd2);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            case (ratio)
                3'd0:    last_phase <= 8'd15;
                3'd1:    last_phase <= 8'd31;
                3'd2:    last_phase <= 8'd63;
                3'd3:    last_phase <= 8'd127;
                default: last_phase <= 8'd255;
            endcase
            phase       <= '0;
            primed      <= 1'b0;
            stage       <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            comb1       <= '0;
            comb2       <= '0;
            data_out    <= '0;
            valid       <= 1'b0;
        end else begin
            // phase counter
            phase <= (phase == last_phase) ? 8'd0 : phase + 8'd1;
            if (phase == 8'd2)
                primed <= 1'b1;

            // integrators
            integrator1 <= integrator1 + (bit_in ? 26'sd1 : -26'sd1);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;

            // combs, one per clock: word k holds bits up to b[kM - 1] at
            // edge kM + 2 and reaches data_out at edge kM + 4
            stage <= {stage[0], take};
            if (take) begin
                comb1  <= integrator3 - delay1;
                delay1 <= integrator3;
            end
            if (stage[0]) begin
                comb2  <= comb1 - delay2;
                delay2 <= comb1;
            end
            if (stage[1]) begin
                data_out <= comb2 - delay3;
                delay3   <= comb2;
            end
            valid <= stage[1];
        end
    end

endmodule
