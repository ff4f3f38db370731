// Self-checking bench of the cancellation logic against the cascade model's vectors.
`timescale 1ns / 1ps

module cancel_tb;

    localparam real PERIOD = 15.625;
    localparam int  SHOWN  = 20;    // failures printed in full

    logic              CLK = 1'b0;
    logic              RSTN = 1'b0;
    logic              DOUT = 1'b0;
    logic              DOUT2 = 1'b0;
    logic              EN2 = 1'b0;
    logic signed [5:0] YOUT;
    logic              VALID;

    cancel dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // VECTORS
    // Each line holds RSTN, DOUT, DOUT2 and EN2 as sampled at one rising edge,
    // then YOUT and VALID as expected after it. Inputs change on CLK falling,
    // where the expected outputs of the edge before are checked.
    initial begin
        string path;
        int    file, status, line, checked, failures;
        int    rstn, dout, dout2, en2, yout, valid;
        int    expected_yout, expected_valid;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);

        line = 0;
        checked = 0;
        failures = 0;
        forever begin
            status = $fscanf(file, "%d %d %d %d %d %d\n", rstn, dout, dout2, en2, yout, valid);
            if (status == -1)
                break;
            if (status != 6)
                $fatal(1, "vector line %0d is unreadable", line + 1);

            @(negedge CLK);
            if (line > 0) begin
                checked++;
                if (YOUT !== 6'(expected_yout) || VALID !== 1'(expected_valid)) begin
                    failures++;
                    if (failures <= SHOWN)
                        $display("mismatch at edge %0d: YOUT %0d VALID %b, model %0d %0d",
                                 line - 1, YOUT, VALID, expected_yout, expected_valid);
                end
            end
            RSTN  = 1'(rstn);
            DOUT  = 1'(dout);
            DOUT2 = 1'(dout2);
            EN2   = 1'(en2);
            expected_yout  = yout;
            expected_valid = valid;
            line++;
        end

        // LAST EDGE
        @(negedge CLK);
        if (line > 0) begin
            checked++;
            if (YOUT !== 6'(expected_yout) || VALID !== 1'(expected_valid)) begin
                failures++;
                $display("mismatch at edge %0d: YOUT %0d VALID %b, model %0d %0d",
                         line - 1, YOUT, VALID, expected_yout, expected_valid);
            end
        end

        $fclose(file);
        $display("vectors = %0d", line);
        $display("checked_cycles = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
