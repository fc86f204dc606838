module cal_engine (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

    typedef enum logic [2:0] {
        WAIT,
        SETTLE,
        SEARCH,
        RELEASE,
        FINISHED
    } state_t;

    localparam logic [3:0] WAIT_CYCLES   = 4'd15;
    localparam logic [3:0] SETTLE_CYCLES = 4'd1;
    localparam logic [1:0] BIT_CYCLES    = 2'd2;
    localparam logic [5:0] FIRST_TRIAL   = 6'b100000;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] comp_sync;
    logic       too_high;
    state_t     state;
    logic [3:0] count;
    logic [1:0] phase;
    logic [2:0] position;
    logic       retried;
    logic [5:0] decided;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // comparator synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) comp_sync <= 2'b00;
        else          comp_sync <= {comp_sync[0], comp};
    end

    assign too_high = comp_sync[1];

    // trim with the current trial bit decided
    always_comb begin
        decided = trim;
        if (too_high) decided[position] = 1'b0;
    end

    // sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= WAIT;
            count    <= '0;
            phase    <= '0;
            position <= '0;
            retried  <= 1'b0;
            trim     <= '0;
            cal      <= 1'b0;
            done     <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 4'd1;
                    if (count == WAIT_CYCLES) begin
                        count <= '0;
                        cal   <= 1'b1;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    count <= count + 4'd1;
                    if (count == SETTLE_CYCLES) begin
                        trim     <= FIRST_TRIAL;
                        position <= 3'd5;
                        phase    <= '0;
                        state    <= SEARCH;
                    end
                end

                // each bit is decided three cycles after its trial is set,
                // because comp takes two of them through the synchroniser
                SEARCH: begin
                    phase <= phase + 2'd1;
                    if (phase == BIT_CYCLES) begin
                        phase <= '0;
                        if (position != 3'd0) begin
                            trim <= decided;
                            trim[position - 3'd1] <= 1'b1;
                            position <= position - 3'd1;
                        end else if ((decided == 6'd0 || decided == 6'd63) && !retried) begin
                            // a rail code means the comparator was not alive, so search once more
                            retried  <= 1'b1;
                            trim     <= FIRST_TRIAL;
                            position <= 3'd5;
                        end else begin
                            trim  <= decided;
                            cal   <= 1'b0;
                            state <= RELEASE;
                        end
                    end
                end

                // done follows cal by one cycle so that comp has left the short
                RELEASE: begin
                    done  <= 1'b1;
                    state <= FINISHED;
                end

                default: state <= FINISHED;
            endcase
        end
    end

endmodule
