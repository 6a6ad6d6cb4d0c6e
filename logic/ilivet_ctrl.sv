// =============================================================================
// ilivet_ctrl.sv   Conversion control and CK4 edge counter
// =============================================================================
`timescale 1ns/1ps

module ilivet_ctrl #(
    parameter int WAKE_CYCLES   = 50,
    parameter int WINDOW_CYCLES = 1000,
    parameter int DRAIN_CYCLES  = 8
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CK4,
    output logic [11:0] COUNT,
    output logic        DONE,
    output logic        OVF,
    output logic        EN
);

    localparam int LONGEST = (WINDOW_CYCLES > WAKE_CYCLES)
                           ? ((WINDOW_CYCLES > DRAIN_CYCLES) ? WINDOW_CYCLES : DRAIN_CYCLES)
                           : ((WAKE_CYCLES > DRAIN_CYCLES) ? WAKE_CYCLES : DRAIN_CYCLES);
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        WAKE    = 3'd1,
        WINDOW  = 3'd2,
        DRAIN   = 3'd3,
        CAPTURE = 3'd4
    } state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [1:0]             reset_pipe;
    logic                   reset_n;
    logic                   window;
    logic                   counter_clear;
    logic                   window_meta;
    logic                   window_sync;
    logic [11:0]            edges;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // -------------------------------------------------------------------------
    // Sequencer, CLK domain
    // -------------------------------------------------------------------------
    // counter_clear holds the CK4 domain in asynchronous clear from the capture
    // of COUNT until the next START. It is released only while the window is
    // closed, when every CK4 flop already holds its cleared value, so a CK4 edge
    // near the release cannot change any of them.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            EN            <= 1'b0;
            window        <= 1'b0;
            counter_clear <= 1'b1;
            COUNT         <= '0;
            OVF           <= 1'b0;
            DONE          <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (START) begin
                        state         <= WAKE;
                        timer         <= TIMER_WIDTH'(WAKE_CYCLES - 1);
                        EN            <= 1'b1;
                        counter_clear <= 1'b0;
                        COUNT         <= '0;
                        OVF           <= 1'b0;
                        DONE          <= 1'b0;
                    end
                end

                WAKE: begin
                    if (timer == '0) begin
                        state  <= WINDOW;
                        timer  <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
                        window <= 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                WINDOW: begin
                    if (timer == '0) begin
                        state  <= DRAIN;
                        timer  <= TIMER_WIDTH'(DRAIN_CYCLES - 1);
                        window <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                DRAIN: begin
                    if (timer == '0) begin
                        state <= CAPTURE;
                        EN    <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // The clear is asserted on the same edge that samples the
                // counter, so COUNT takes the value from before the clear.
                CAPTURE: begin
                    state         <= IDLE;
                    COUNT         <= edges;
                    OVF           <= &edges;
                    DONE          <= 1'b1;
                    counter_clear <= 1'b1;
                end

                default: begin
                    state         <= IDLE;
                    EN            <= 1'b0;
                    window        <= 1'b0;
                    counter_clear <= 1'b1;
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Window synchroniser, CK4 domain
    // -------------------------------------------------------------------------
    always_ff @(posedge CK4 or posedge counter_clear) begin
        if (counter_clear) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Saturating edge counter
    // -------------------------------------------------------------------------
    always_ff @(posedge CK4 or posedge counter_clear) begin
        if (counter_clear)
            edges <= '0;
        else if (window_sync && !(&edges))
            edges <= edges + 1'b1;
    end

endmodule

`ifdef ILIVET_COSIM
// =============================================================================
// Co-simulation top, one input and one output vector
// =============================================================================
// The adc_bridge reports a level between its thresholds as unknown, and a
// 0-x-1 input would give two posedge events per CK4 edge. Every input bit
// therefore keeps its last known level, which makes the bridge a Schmitt input.
module ilivet_ctrl_cosim (
    input  logic [3:0]  PINS_IN,    // CLK RST_N START CK4
    output logic [14:0] PINS_OUT    // EN DONE OVF COUNT[11:0]
);

    logic [3:0] held = 4'b0000;

    always @(PINS_IN) begin
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (PINS_IN[bit_index] === 1'b0 || PINS_IN[bit_index] === 1'b1)
                held[bit_index] = PINS_IN[bit_index];
        end
    end

    ilivet_ctrl core (
        .CLK   (held[3]),
        .RST_N (held[2]),
        .START (held[1]),
        .CK4   (held[0]),
        .COUNT (PINS_OUT[11:0]),
        .DONE  (PINS_OUT[13]),
        .OVF   (PINS_OUT[12]),
        .EN    (PINS_OUT[14])
    );

endmodule
`endif
