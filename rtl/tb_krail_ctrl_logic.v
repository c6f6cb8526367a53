`timescale 1ns / 1ps

module tb_krail_ctrl_logic;

    parameter N_MAX = 4;

    reg CK = 1'b0, CK_ADD = 1'b0, PHI_CNT = 1'b0;
    reg UP = 1'b0, SEEN_REF = 1'b0, SEEN_OUT = 1'b0, BUSY = 1'b0, BOOST = 1'b0;
    reg BOOST_EN = 1'b1, RSTN = 1'b0, OVR_EN = 1'b0, SLEEP = 1'b0;
    reg [8:0] OVR_CODE = 9'd0;
    wire [8:0] D, CODE;
    wire D_DITHER;

    krail_ctrl_logic #(.N_MAX(N_MAX)) dut (
        .CK(CK), .CK_ADD(CK_ADD), .PHI_CNT(PHI_CNT), .UP(UP), .SEEN_REF(SEEN_REF), .SEEN_OUT(SEEN_OUT),
        .BUSY(BUSY), .BOOST(BOOST), .BOOST_EN(BOOST_EN), .RSTN(RSTN), .OVR_EN(OVR_EN), .OVR_CODE(OVR_CODE),
        .SLEEP(SLEEP), .D(D), .D_DITHER(D_DITHER), .CODE(CODE)
    );

    // stimulus timing in ps, from the params line
    integer n_max, t_res, ring, tau_d, half;
    integer period_ps = 100000;
    integer add_ps = 10000;

    integer file, status, cycles, failures;
    reg [8*256-1:0] line;
    reg [8*64-1:0] word;
    reg [8*64-1:0] name;
    integer rstn, ovr_en, ovr_code, boost_en, sleep, t_ref, t_out, want_acc, want_code, want_dither;

    // the PPD, the ring and the boost detector, as the loop model's rules see them
    integer first, later, error, counts, left, pulses, k;
    reg have_ref, have_out, over;

    task front_end;
        begin
            have_ref = t_ref >= 0 && t_ref < half;
            have_out = t_out >= 0 && t_out < half;
            over = 1'b0;
            pulses = 0;
            if (have_ref && have_out) begin
                first = t_ref < t_out ? t_ref : t_out;
                later = t_ref < t_out ? t_out : t_ref;
                error = t_out - t_ref;
                if (error < 0)
                    error = -error;
                counts = error / t_res;
                left = (half - later) / ring;
                over = counts > left;
                pulses = over ? left : counts;
            end else if (have_ref)
                first = t_ref;
            else if (have_out)
                first = t_out;
            fork
                if (have_ref) #(t_ref * 0.001) SEEN_REF = 1'b1;
                if (have_out) #(t_out * 0.001) SEEN_OUT = 1'b1;
                if (have_ref || have_out) begin
                    #(first * 0.001);
                    UP = have_out && (!have_ref || t_out < t_ref);
                    BUSY = 1'b1;
                    if (!(have_ref && have_out) || error > tau_d) begin
                        if (first + tau_d + 1 < half) begin
                            #((tau_d + 1) * 0.001);
                            BOOST = 1'b1;
                        end
                    end
                end
                // the conversion ends with its last count, or at the later edge if there is none
                if (have_ref && have_out) begin
                    #(later * 0.001);
                    if (!over && pulses == 0)
                        BUSY = 1'b0;
                    for (k = 0; k < pulses; k = k + 1) begin
                        #(ring * 0.0005) PHI_CNT = 1'b1;
                        if (!over && k == pulses - 1)
                            BUSY = 1'b0;
                        #(ring * 0.0005) PHI_CNT = 1'b0;
                    end
                end
            join
        end
    endtask

    // one period from the falling CK: the conversion, the rising CK, the add and the checks
    task period;
        begin
            RSTN = 1'b1;
            OVR_EN = ovr_en;
            OVR_CODE = ovr_code;
            BOOST_EN = boost_en;
            SLEEP = sleep;
            fork
                front_end;
                if (!rstn) begin
                    #30 RSTN = 1'b0;
                    #65 RSTN = 1'b1;
                end
                begin
                    #20;
                    if (D_DITHER !== 1'b0) begin
                        failures = failures + 1;
                        $display("MISMATCH %0s cycle %0d: D_DITHER %b while CK is low", name, cycles, D_DITHER);
                    end
                end
                begin
                    #50 CK = 1'b1;
                    #1;
                    SEEN_REF = 1'b0;
                    SEEN_OUT = 1'b0;
                    UP = 1'b0;
                    BUSY = 1'b0;
                    BOOST = 1'b0;
                end
                #(50 + add_ps * 0.001) CK_ADD = 1'b1;
                begin
                    #90;
                    check;
                    #10 CK = 1'b0;
                end
            join
        end
    endtask

    task check;
        begin
            if (dut.acc !== want_acc || CODE !== want_code || D !== (sleep ? 0 : want_code)
                || D_DITHER !== (sleep ? 1'b0 : want_dither)) begin
                failures = failures + 1;
                $display("MISMATCH %0s cycle %0d: counter %0d code %0d D %0d D_DITHER %b, expected %0d %0d %0d %0d",
                         name, cycles, dut.acc, CODE, D, D_DITHER, want_acc, want_code, sleep ? 0 : want_code,
                         sleep ? 0 : want_dither);
            end
        end
    endtask

    always @(negedge CK)
        #(add_ps * 0.001) CK_ADD = 1'b0;

    initial begin
        failures = 0;
        cycles = 0;
        n_max = -1;
        name = "unnamed";
        if (!$value$plusargs("vectors=%s", line)) begin
            $display("ERROR no +vectors= file given");
            $finish;
        end
        file = $fopen(line, "r");
        if (file == 0) begin
            $display("ERROR cannot open %0s", line);
            $finish;
        end

        // RSTN low across the first clock edges
        repeat (3) begin
            #50 CK = 1'b1;
            #50 CK = 1'b0;
        end

        while (!$feof(file)) begin
            line = 0;
            status = $fgets(line, file);
            if (status > 0) begin
                status = $sscanf(line, "%s", word);
                if (status < 1 || word == "#") begin
                end else if (word == "case") begin
                    status = $sscanf(line, "case %s", name);
                end else if (word == "params") begin
                    status = $sscanf(line, "params %d %d %d %d %d", n_max, t_res, ring, tau_d, half);
                    if (status != 5 || n_max !== N_MAX || ^{t_res, ring, tau_d, half} === 1'bx) begin
                        $display("ERROR params line of %0s read %0d fields, N_max %0d against %0d", name, status,
                                 n_max, N_MAX);
                        $finish;
                    end
                end else if (word == "cycle") begin
                    status = $sscanf(line, "cycle %d %d %d %d %d %d %d %d %d %d", rstn, ovr_en, ovr_code,
                                     boost_en, sleep, t_ref, t_out, want_acc, want_code, want_dither);
                    // %d reads x and z as numbers, so unknown fields are refused here
                    if (status != 10 || n_max < 0 || ^{rstn, ovr_en, ovr_code, boost_en, sleep, t_ref, t_out,
                                                       want_acc, want_code, want_dither} === 1'bx) begin
                        $display("ERROR unparsed cycle line %0d of %0s", cycles + 1, name);
                        $finish;
                    end
                    cycles = cycles + 1;
                    period;
                end else begin
                    $display("ERROR unparsed line of %0s: %0s", name, line);
                    $finish;
                end
            end
        end
        $display("RESULT case=%0s cycles=%0d failures=%0d", name, cycles, failures);
        $finish;
    end

endmodule
