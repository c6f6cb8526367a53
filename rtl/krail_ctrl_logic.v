`timescale 1ns / 1ps

module krail_ctrl_logic #(
    parameter N_MAX = 4
) (
    input  wire       CK,
    input  wire       CK_ADD,
    input  wire       PHI_CNT,
    input  wire       UP,
    input  wire       SEEN_REF,
    input  wire       SEEN_OUT,
    input  wire       BUSY,
    input  wire       BOOST,
    input  wire       BOOST_EN,
    input  wire       RSTN,
    input  wire       OVR_EN,
    input  wire [8:0] OVR_CODE,
    input  wire       SLEEP,
    output wire [8:0] D,
    output wire       D_DITHER,
    output wire [8:0] CODE
);

    localparam CW = $clog2(N_MAX + 1);
    localparam [CW-1:0] FULL = N_MAX[CW-1:0];

    reg [N_MAX-1:0] turns;
    reg [N_MAX-1:0] taken_turns;
    reg taken_up, taken_ref, taken_out, taken_busy, taken_boost;
    reg [9:0] acc;
    reg [8:0] code;
    reg last_valid, last_up, last_big, held;
    reg [1:0] quiet;

    // turn counter, a thermometer so that a count pulse at the rising CK is taken whole or not at all.
    // it is cleared while CK_ADD is high, after the rising CK has taken it and before the next crossing
    wire turns_clear = CK_ADD | ~RSTN;

    always @(posedge PHI_CNT or posedge turns_clear)
        if (turns_clear)
            turns <= {N_MAX{1'b0}};
        else
            turns <= ~(~turns << 1);

    // the conversion as it stood at the rising CK
    always @(posedge CK or negedge RSTN)
        if (!RSTN) begin
            taken_turns <= {N_MAX{1'b0}};
            taken_up <= 1'b0;
            taken_ref <= 1'b0;
            taken_out <= 1'b0;
            taken_busy <= 1'b0;
            taken_boost <= 1'b0;
        end else begin
            taken_turns <= turns;
            taken_up <= UP;
            taken_ref <= SEEN_REF;
            taken_out <= SEEN_OUT;
            taken_busy <= BUSY;
            taken_boost <= BOOST;
        end

    // measured count
    reg [CW-1:0] measured;
    always @* begin : popcount
        integer k;
        measured = {CW{1'b0}};
        for (k = 0; k < N_MAX; k = k + 1)
            measured = measured + {{(CW - 1){1'b0}}, taken_turns[k]};
    end

    // a missing edge or a conversion still running is an overrange; a missing PHI_OUT counts down
    wire none = ~taken_ref & ~taken_out;
    wire over = ~none & (taken_busy | ~taken_ref | ~taken_out);
    wire up = (taken_ref & taken_out) ? taken_up : taken_out;
    wire [CW-1:0] count = none ? {CW{1'b0}} : (over ? FULL : measured);
    wire big = ~none & (over | taken_boost);

    // boost hold-off
    wire flipped = last_valid & (up != last_up) & big & last_big;
    wire [1:0] quiet_next = big ? 2'd0 : (quiet == 2'd2 ? 2'd2 : quiet + 2'd1);
    wire held_next = (held & (quiet_next != 2'd2)) | flipped;
    wire boosting = BOOST_EN & big & ~held_next;

    // counter step in half LSBs: overrange in whole LSBs, boost four times
    wire [9:0] count_wide = {{(10 - CW){1'b0}}, count};
    wire [9:0] boosted = boosting ? count_wide << 2 : count_wide;
    wire [9:0] magnitude = over ? boosted << 1 : boosted;
    wire [10:0] raised = {1'b0, acc} + {1'b0, magnitude};
    wire [9:0] acc_next = up ? (raised[10] ? 10'd1023 : raised[9:0])
                             : (magnitude > acc ? 10'd0 : acc - magnitude);

    // proportional term: the signed count in LSBs, for one period. the code is summed beside the counter, as
    // half of the counter plus the step plus twice the count, which saturates where the two sums in a row would
    wire [9:0] reach = magnitude + {count_wide[8:0], 1'b0};
    wire [10:0] pushed = {1'b0, acc} + {1'b0, reach};
    wire [9:0] pulled = acc - reach;
    wire [8:0] code_next = up ? (pushed[10] ? 9'd511 : pushed[9:1])
                              : (reach > acc ? 9'd0 : pulled[9:1]);

    // counter and code are loaded together on CK_ADD, from a sum that has settled since the rising CK
    always @(posedge CK_ADD or negedge RSTN)
        if (!RSTN) begin
            acc <= 10'd0;
            code <= 9'd0;
            last_valid <= 1'b0;
            last_up <= 1'b0;
            last_big <= 1'b0;
            held <= 1'b0;
            quiet <= 2'd2;
        end else if (OVR_EN) begin
            acc <= {OVR_CODE, 1'b0};
            code <= OVR_CODE;
            last_valid <= 1'b0;
            last_up <= 1'b0;
            last_big <= 1'b0;
            held <= 1'b0;
            quiet <= 2'd2;
        end else begin
            acc <= acc_next;
            code <= code_next;
            if (!none) begin
                last_valid <= 1'b1;
                last_up <= up;
                last_big <= big;
            end
            held <= held_next;
            quiet <= quiet_next;
        end

    // the dither unit is on while CK is high; SLEEP takes the main array off
    assign CODE = code;
    assign D = SLEEP ? 9'd0 : code;
    assign D_DITHER = ~SLEEP & acc[0] & CK;

endmodule
