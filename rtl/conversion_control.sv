// Conversion control

`timescale 1ns / 1ps

module conversion_control (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        OSC,
    input  logic [6:0]  NPER,
    output logic        DONE,
    output logic [31:0] COUNT,
    output logic        FAULT
);

    // Ignore OSC for 50 us after a release, because at 10 kOhm the first
    // edges come before the bias, the sensor loop and the mirror have settled.
    localparam int BLANK_CYCLES = 800;
    localparam int SHORT_CYCLES = 16;
    localparam int TIMER_BITS   = 22;

    typedef enum logic [2:0] {
        IDLE,
        START,
        BLANK,
        FIRST,
        DISCARD,
        MEASURE
    } state_t;

    state_t                  state;
    logic [TIMER_BITS-1:0]   timer;
    logic [6:0]              periods;
    logic [6:0]              target;
    logic [31:0]             count_q;
    logic                    done_q;
    logic                    fault_q;

    // Synchronise reset release
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Release flag
    // The falling edge of PD sets this flag without CLK, so a release is seen
    // even when CLK stopped for the whole power-down. While the flag is set,
    // the outputs read zero, so an old result never looks new after a release.
    logic stale;
    logic stale_clear;
    logic acknowledge;

    assign stale_clear = acknowledge | ~RST_N;

    always_ff @(negedge PD or posedge stale_clear)
        if (stale_clear)
            stale <= 1'b0;
        else
            stale <= 1'b1;

    // Synchronise PD, release and OSC
    // OSC takes one flop more than PD, so the low that PD forces on OSC is
    // never seen before PD itself.
    logic [1:0] pd_pipe;
    logic [1:0] release_pipe;
    logic [3:0] osc_pipe;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            pd_pipe      <= '0;
            release_pipe <= '0;
            osc_pipe     <= '0;
        end else begin
            pd_pipe      <= {pd_pipe[0], PD};
            release_pipe <= {release_pipe[0], stale};
            osc_pipe     <= {osc_pipe[2:0], OSC};
        end

    // Decode synchronised events
    logic pd_sync;
    logic release_seen;
    logic osc_fall;
    logic timed_out;
    logic too_short;

    assign pd_sync      = pd_pipe[1];
    assign release_seen = release_pipe[1];
    assign osc_fall     = osc_pipe[3] & ~osc_pipe[2];
    assign timed_out    = (timer == '1);
    assign too_short    = (timer < TIMER_BITS'(SHORT_CYCLES - 1));

    // Clamp the period count
    logic [6:0] nper_clamped;

    always_comb
        if (NPER < 7'd4)
            nper_clamped = 7'd4;
        else if (NPER > 7'd64)
            nper_clamped = 7'd64;
        else
            nper_clamped = NPER;

    // Acknowledge the release
    // The flag is cleared one cycle after the results, to keep DONE free of
    // a glitch.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            acknowledge <= 1'b0;
        else
            acknowledge <= (state == START);

    // Sequence one conversion
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            state   <= IDLE;
            timer   <= '0;
            periods <= '0;
            target  <= 7'd4;
            count_q <= '0;
            done_q  <= 1'b0;
            fault_q <= 1'b0;
        end else if (pd_sync && state != IDLE) begin
            state   <= IDLE;
            done_q  <= 1'b1;
            fault_q <= 1'b1;
        end else if (release_seen && !pd_sync && state != START) begin
            state   <= START;
            timer   <= '0;
            periods <= '0;
            target  <= nper_clamped;
            count_q <= '0;
            done_q  <= 1'b0;
            fault_q <= 1'b0;
        end else begin
            case (state)
                START:
                    if (!release_seen) begin
                        state <= BLANK;
                        timer <= '0;
                    end

                BLANK:
                    if (timer == TIMER_BITS'(BLANK_CYCLES - 1)) begin
                        state <= FIRST;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                FIRST:
                    if (osc_fall) begin
                        state <= DISCARD;
                        timer <= '0;
                    end else if (timed_out) begin
                        state   <= IDLE;
                        done_q  <= 1'b1;
                        fault_q <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                DISCARD:
                    if (osc_fall && too_short) begin
                        state   <= IDLE;
                        done_q  <= 1'b1;
                        fault_q <= 1'b1;
                    end else if (osc_fall) begin
                        state   <= MEASURE;
                        timer   <= '0;
                        count_q <= '0;
                    end else if (timed_out) begin
                        state   <= IDLE;
                        done_q  <= 1'b1;
                        fault_q <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                MEASURE: begin
                    count_q <= count_q + 1'b1;
                    if (osc_fall) begin
                        timer   <= '0;
                        periods <= periods + 1'b1;
                        if (too_short) begin
                            state   <= IDLE;
                            done_q  <= 1'b1;
                            fault_q <= 1'b1;
                        end else if (periods + 1'b1 == target) begin
                            state  <= IDLE;
                            done_q <= 1'b1;
                        end
                    end else if (timed_out) begin
                        state   <= IDLE;
                        done_q  <= 1'b1;
                        fault_q <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: ;
            endcase
        end

    // Drive the outputs
    assign DONE  = done_q & ~stale;
    assign FAULT = fault_q & ~stale;
    assign COUNT = count_q & {32{~stale}};

endmodule
