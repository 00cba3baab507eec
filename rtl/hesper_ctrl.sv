// Hesper-Trim control logic

`timescale 1ns / 1ps

module hesper_ctrl #(
    parameter int SETTLE_CYCLES = 16,
    parameter int VOTES = 15,
    parameter int SAMPLE_WAIT = 4,
    parameter int GATE_CYCLES = 32,
    parameter int HOLD_CYCLES = 8,
    parameter int RESET_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic       cfg_thr_en,
    input  logic       cfg_hyst_en,
    output logic [5:0] trim,
    output logic       thr_en,
    output logic       hyst_en,
    output logic       cmp_rst,
    output logic       int_gate,
    output logic       int_rst,
    output logic       cal_done
);

    typedef enum logic [2:0] {
        SETTLE,
        RESET_CMP,
        SAMPLE,
        PEDESTAL,
        PEDESTAL_HOLD,
        ARMED,
        EVENT_HOLD,
        EVENT_RESET
    } state_t;

    localparam int COUNT_BITS = 8;
    localparam int SYNC_CYCLES = 2;
    localparam int VOTE_BITS = $clog2(VOTES + 1);

    state_t                  state;
    logic [COUNT_BITS-1:0]   count;
    logic [2:0]              bit_index;
    logic [VOTE_BITS-1:0]    vote_count;
    logic [VOTE_BITS-1:0]    high_votes;
    logic                    reset_hold;
    logic                    pedestal_gate;
    logic                    arm;
    logic                    event_gate;
    logic [1:0]              gate_sync;
    logic [1:0]              trig_sync;
    logic [VOTE_BITS-1:0]    high_next;
    logic [VOTE_BITS-1:0]    low_next;

    // Open the gate on the first rising trig while armed
    always_ff @(posedge trig or negedge arm) begin
        if (!arm) event_gate <= 1'b0;
        else      event_gate <= 1'b1;
    end

    // Bring the gate into the clock domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gate_sync <= 2'b00;
        else        gate_sync <= {gate_sync[0], event_gate};
    end

    // Bring trig into the clock domain for the search samples
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trig_sync <= 2'b00;
        else        trig_sync <= {trig_sync[0], trig};
    end

    // Tally the votes with the present sample
    assign high_next = high_votes + VOTE_BITS'(trig_sync[1]);
    assign low_next  = vote_count + 1'b1 - high_next;

    // Sequence calibration and events
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SETTLE;
            count         <= '0;
            bit_index     <= 3'd5;
            vote_count    <= '0;
            high_votes    <= '0;
            trim          <= 6'd32;
            cmp_rst       <= 1'b1;
            reset_hold    <= 1'b1;
            pedestal_gate <= 1'b0;
            arm           <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        count   <= '0;
                        cmp_rst <= 1'b1;
                        state   <= RESET_CMP;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                RESET_CMP: begin
                    cmp_rst <= 1'b0;
                    state   <= SAMPLE;
                end

                SAMPLE: begin
                    if (count == COUNT_BITS'(SAMPLE_WAIT - 1)) begin
                        count <= '0;
                        if (32'(high_next) > VOTES / 2 || 32'(low_next) > VOTES / 2) begin
                            // End the vote once either side holds a majority
                            vote_count <= '0;
                            high_votes <= '0;
                            if (32'(high_next) > VOTES / 2)
                                trim[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                reset_hold    <= 1'b0;
                                pedestal_gate <= 1'b1;
                                state         <= PEDESTAL;
                            end else begin
                                bit_index              <= bit_index - 1'b1;
                                trim[bit_index - 1'b1] <= 1'b1;
                                cmp_rst                <= 1'b1;
                                state                  <= RESET_CMP;
                            end
                        end else begin
                            vote_count <= vote_count + 1'b1;
                            high_votes <= high_next;
                            cmp_rst    <= 1'b1;
                            state      <= RESET_CMP;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                PEDESTAL: begin
                    if (count == COUNT_BITS'(GATE_CYCLES - 1)) begin
                        count         <= '0;
                        pedestal_gate <= 1'b0;
                        state         <= PEDESTAL_HOLD;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                PEDESTAL_HOLD: begin
                    if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
                        count      <= '0;
                        cal_done   <= 1'b1;
                        reset_hold <= 1'b1;
                        state      <= EVENT_RESET;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Count the gate from its synchronised edge, less the synchroniser's delay
                ARMED: begin
                    if (gate_sync[1]) begin
                        reset_hold <= 1'b0;
                        if (count == COUNT_BITS'(GATE_CYCLES - SYNC_CYCLES - 1)) begin
                            count <= '0;
                            arm   <= 1'b0;
                            state <= EVENT_HOLD;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                end

                EVENT_HOLD: begin
                    if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
                        count      <= '0;
                        reset_hold <= 1'b1;
                        state      <= EVENT_RESET;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                EVENT_RESET: begin
                    if (count == COUNT_BITS'(RESET_CYCLES - 1)) begin
                        count <= '0;
                        arm   <= 1'b1;
                        state <= ARMED;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= SETTLE;
            endcase
        end
    end

    // Drive the front-end controls
    assign int_gate = pedestal_gate | event_gate;
    assign int_rst  = reset_hold & ~event_gate;
    assign thr_en   = cal_done & cfg_thr_en;
    assign hyst_en  = cal_done & cfg_hyst_en;

endmodule
