// Successive-approximation search of the rectifier's 4-bit turn-off code.
// When the synchronised pg rises we first wait WaitCycles clock cycles, so the
// tank has rung up and the rail has moved most of the way to its settled value,
// then try each bit from the MSB down: the trial
// code is applied, two clock cycles pass for the delay line and the early
// synchroniser, and then nine clock cycles of early are voted. Five or more
// votes keep the bit. After bit 0 the code freezes and done rises, and a low
// pg (or rst_n) clears everything so the search runs again when pg returns.

module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pg,
    input  logic       early,
    output logic [3:0] code,
    output logic       done
);

    localparam int WaitCycles = 24;
    localparam int SettleCycles = 2;
    localparam int VoteCycles = 9;
    localparam int Majority = 5;
    localparam int LastCount = SettleCycles + VoteCycles - 1;

    // Synchronisers
    logic [1:0] pg_sync;
    logic [1:0] early_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_sync    <= '0;
            early_sync <= '0;
        end else begin
            pg_sync    <= {pg_sync[0], pg};
            early_sync <= {early_sync[0], early};
        end
    end

    wire pg_ok    = pg_sync[1];
    wire early_ok = early_sync[1];

    // Search state
    logic       running;
    logic [4:0] wait_count;
    logic [1:0] bit_index;
    logic [3:0] cycle_count;
    logic [3:0] votes;

    wire [3:0] votes_next = votes + {3'b000, early_ok};
    wire       keep_bit   = votes_next >= 4'(Majority);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= '0;
            done        <= 1'b0;
            running     <= 1'b0;
            wait_count  <= '0;
            bit_index   <= 2'd3;
            cycle_count <= '0;
            votes       <= '0;
        end else if (!pg_ok) begin
            code        <= '0;
            done        <= 1'b0;
            running     <= 1'b0;
            wait_count  <= '0;
            bit_index   <= 2'd3;
            cycle_count <= '0;
            votes       <= '0;
        end else if (!running && !done && wait_count != 5'(WaitCycles)) begin
            wait_count  <= wait_count + 5'd1;
        end else if (!running && !done) begin
            code        <= 4'b1000;
            running     <= 1'b1;
            bit_index   <= 2'd3;
            cycle_count <= '0;
            votes       <= '0;
        end else if (running) begin
            cycle_count <= cycle_count + 4'd1;

            if (cycle_count >= 4'(SettleCycles))
                votes <= votes_next;

            if (cycle_count == 4'(LastCount)) begin
                cycle_count          <= '0;
                votes                <= '0;
                code[bit_index]      <= keep_bit;

                if (bit_index == 2'd0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    code[bit_index - 2'd1] <= 1'b1;
                    bit_index              <= bit_index - 2'd1;
                end
            end
        end
    end

endmodule
