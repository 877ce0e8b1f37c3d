// Conversion control of the hackle-therm sensor: wake-up, integrator reset, swap, counting and power-down.
`timescale 1ns/1ps

module hackle_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  osr,
    input  logic        bs,
    output logic        clk_a,
    output logic        pd,
    output logic        swap,
    output logic        rst,
    output logic        busy,
    output logic        done,
    output logic [11:0] result
);

    localparam logic [12:0] WAKE_CYCLES = 13'd20;
    // The bias settles within about 9.5 us of release at the slowest corner, so the phases
    // are held in phi1, as in power-down, until 12.5 us after it.
    localparam logic [12:0] HOLD_CYCLES = 13'd12;

    typedef enum logic [1:0] {IDLE, WAKE, CLEAR, COUNT} state_t;

    state_t      state;
    logic [1:0]  rate;          // osr held for the conversion
    logic [12:0] cycle;
    logic [12:0] ones;
    logic        bs_mid;        // bs taken on the falling edge
    logic        pd_next;
    logic        gate_open;
    logic        hold;          // clk_a held high after release

    // CONVERSION LENGTH
    // osr = 3 is not a defined setting and runs as osr = 2.
    logic [1:0]  shift_half;
    logic [12:0] last_cycle;
    logic [12:0] half_cycle;
    logic [12:0] total;
    logic [16:0] scaled;

    assign shift_half = (rate == 2'd3) ? 2'd2 : rate;
    assign last_cycle = 13'd4096 >> {shift_half, 1'b0};
    assign half_cycle = last_cycle >> 1;
    assign total      = ones + {12'd0, bs_mid};
    assign scaled     = {4'd0, total} << {shift_half, 1'b0};

    assign pd_next = (state == IDLE)  ? ~start :
                     (state == COUNT) ? (cycle == last_cycle) : pd;

    // BITSTREAM SAMPLE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bs_mid <= 1'b0;
        else
            bs_mid <= bs;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            rate   <= 2'd0;
            cycle  <= 13'd0;
            ones   <= 13'd0;
            pd     <= 1'b1;
            hold   <= 1'b0;
            swap   <= 1'b0;
            rst    <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
            result <= 12'd0;
        end else begin
            case (state)
                IDLE: begin
                    done <= 1'b0;
                    if (start) begin
                        state <= WAKE;
                        rate  <= osr;
                        cycle <= 13'd1;
                        pd    <= 1'b0;
                        hold  <= 1'b1;
                        busy  <= 1'b1;
                    end
                end

                WAKE: begin
                    if (cycle == HOLD_CYCLES)
                        hold <= 1'b0;
                    if (cycle == WAKE_CYCLES) begin
                        state <= CLEAR;
                        rst   <= 1'b1;
                    end else begin
                        cycle <= cycle + 13'd1;
                    end
                end

                CLEAR: begin
                    state <= COUNT;
                    rst   <= 1'b0;
                    cycle <= 13'd1;
                    ones  <= 13'd0;
                end

                COUNT: begin
                    ones <= total;
                    if (cycle == last_cycle) begin
                        state  <= IDLE;
                        result <= scaled[12] ? 12'd4095 : scaled[11:0];
                        done   <= 1'b1;
                        busy   <= 1'b0;
                        pd     <= 1'b1;
                        swap   <= 1'b0;
                    end else begin
                        cycle <= cycle + 13'd1;
                        if (cycle == half_cycle)
                            swap <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // CLOCK GATE
    // The latch takes the pd that the coming edge will load, so clk_a carries exactly the
    // high phases that start with pd low, and only ever whole ones. hold only changes on a
    // rising edge with the gate open, so clk_a is already high when hold rises or falls.
    always_latch begin
        if (!rst_n)
            gate_open = 1'b0;
        else if (!clk)
            gate_open = ~pd_next;
    end

    assign clk_a = (clk & gate_open) | hold;

endmodule
