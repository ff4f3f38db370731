// Reset test of the cancellation logic: unknown and floating inputs before and during reset.
`timescale 1ns / 1ps

module cancel_reset_tb;

    localparam real PERIOD = 15.625;
    localparam int  ROUNDS = 40;

    logic              CLK = 1'b0;
    logic              RSTN;
    logic              DOUT;
    logic              DOUT2;
    logic              EN2;
    logic signed [5:0] YOUT;
    logic              VALID;

    bit checking = 1'b0;
    int unknowns = 0;
    int checked  = 0;
    int valid_cycles = 0;
    int cascaded_cycles = 0;
    int seed = 1;

    cancel dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    function automatic logic any_level();
        case ($urandom % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic drive_any();
        DOUT  = any_level();
        DOUT2 = any_level();
        EN2   = any_level();
    endtask

    // OUTPUT CHECK
    // Looked at shortly after each edge and at each fall while checking is on.
    task automatic look();
        int bits;
        bits = $countbits(YOUT, 1'bx, 1'bz) + $countbits(VALID, 1'bx, 1'bz);
        if (bits != 0 && unknowns < 20)
            $display("unknown output at %0t ns: YOUT %b VALID %b", $time, YOUT, VALID);
        unknowns += bits;
        checked++;
        if (VALID === 1'b1)
            valid_cycles++;
        if (dut.cascaded === 1'b1)
            cascaded_cycles++;
    endtask

    always @(posedge CLK) if (checking) #1 look();
    always @(negedge CLK) if (checking) #0 look();

    initial begin
        int cycles, run;
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));
        RSTN = 1'bx;
        drive_any();

        for (int round = 0; round < ROUNDS; round++) begin
            // BEFORE RESET
            cycles = 1 + $urandom % 8;
            repeat (cycles) begin
                @(negedge CLK);
                RSTN = ($urandom % 2) ? 1'bx : 1'bz;
                drive_any();
            end

            // DURING RESET
            @(negedge CLK);
            RSTN = 1'b0;
            #1 checking = 1'b1;
            cycles = 1 + $urandom % 6;
            repeat (cycles) begin
                drive_any();
                @(negedge CLK);
            end

            // AFTER RESET
            // Long enough runs of EN2 reach the cascaded word.
            RSTN = 1'b1;
            run = 0;
            cycles = 50 + $urandom % 250;
            repeat (cycles) begin
                DOUT  = 1'($urandom);
                DOUT2 = 1'($urandom);
                if (run == 0) begin
                    EN2 = (EN2 === 1'b1) ? 1'b0 : 1'b1;
                    run = 1 + $urandom % 120;
                end
                run--;
                @(negedge CLK);
            end
            checking = 1'b0;
        end

        $display("reset_checked_cycles = %0d", checked);
        $display("reset_valid_cycles = %0d", valid_cycles);
        $display("reset_cascaded_cycles = %0d", cascaded_cycles);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
