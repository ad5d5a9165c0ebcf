// =============================================================================
// twiline_ctrl.sv  Four-cycle access sequencer for the Twiline macro
// =============================================================================

`timescale 1ps / 1ps

module twiline_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    // host side
    input  logic        req,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic        ready,
    output logic [15:0] rdata,
    output logic        rdata_valid,

    // macro side
    input  logic [15:0] sa_out,
    output logic        pre_n,
    output logic        wl_en,
    output logic        we,
    output logic        lo,
    output logic        sae,
    output logic [3:0]  row_addr,
    output logic [15:0] din
);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        LOADED = 3'd1,
        CYCLE1 = 3'd2,
        CYCLE2 = 3'd3,
        CYCLE3 = 3'd4
    } state_t;

    state_t      state;
    state_t      state_next;
    logic        is_write;
    logic        accept;
    logic [3:0]  addr_next;
    logic [15:0] data_next;

    // A request is taken while precharge is on, so the address and data
    // settle half a cycle before the wordline rises.
    assign accept = req && ready;

    always_comb begin
        state_next = IDLE;
        case (state)
            IDLE,
            CYCLE3:  if (accept) state_next = LOADED;
            LOADED:  state_next = CYCLE1;
            CYCLE1:  state_next = CYCLE2;
            CYCLE2:  state_next = CYCLE3;
            default: state_next = IDLE;
        endcase
    end

    // -------------------------------------------------------------------------
    // Sequence registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            is_write    <= 1'b0;
            ready       <= 1'b0;
            pre_n       <= 1'b0;
            wl_en       <= 1'b0;
            we          <= 1'b0;
            lo          <= 1'b0;
            sae         <= 1'b0;
            rdata       <= 16'd0;
            rdata_valid <= 1'b0;
        end else begin
            state       <= state_next;
            ready       <= (state_next == IDLE) || (state_next == CYCLE3);
            rdata_valid <= 1'b0;

            if (accept)
                is_write <= write;

            case (state)
                // edge 1
                LOADED: begin
                    pre_n <= 1'b1;
                    wl_en <= 1'b1;
                    we    <= is_write;
                    lo    <= is_write;
                end

                // edge 2
                CYCLE1: begin
                    sae <= !is_write;
                    lo  <= 1'b0;
                end

                // edge 3
                CYCLE2: begin
                    wl_en <= 1'b0;
                    we    <= 1'b0;
                    if (!is_write) begin
                        rdata       <= sa_out;
                        rdata_valid <= 1'b1;
                    end
                end

                // edge 4
                CYCLE3: begin
                    pre_n <= 1'b0;
                    sae   <= 1'b0;
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Address and data
    // -------------------------------------------------------------------------
    // Their next values are set on the rising edge that takes a request, and
    // reach the macro on the falling edge after it. A reset clears them at
    // once, with the clock running or stopped, so it can move the address
    // while wl_en is still high at the decoder; the decoder's address latches
    // hold the selected row until wl_en is low there.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addr_next <= 4'd0;
            data_next <= 16'd0;
        end else if (accept) begin
            addr_next <= addr;
            if (write)
                data_next <= wdata;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row_addr <= 4'd0;
            din      <= 16'd0;
        end else begin
            row_addr <= addr_next;
            din      <= data_next;
        end
    end

endmodule
