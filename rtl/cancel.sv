// Cancellation logic of the 2-2 cascade, with its start-up count and VALID.
module cancel (
    input  logic              CLK,
    input  logic              RSTN,    // asynchronous, active low
    input  logic              DOUT,    // first-stage bit
    input  logic              DOUT2,   // second-stage bit, frozen while EN2 is low
    input  logic              EN2,     // second stage running
    output logic signed [5:0] YOUT,
    output logic              VALID
);

    localparam int STARTUP = 40;  // EN2 samples before the cascaded word

    logic [2:0] first;            // DOUT at the last three edges, [0] newest
    logic [2:0] second;           // DOUT2 at the last three edges
    logic       enabled;          // EN2 at the last edge
    logic [5:0] count;            // run of high EN2 samples before the last edge
    logic [2:0] history;          // fills with ones after reset

    logic signed [5:0] gsm_word;
    logic signed [5:0] difference;
    logic signed [5:0] word;
    logic              cascaded;

    // BIT DELAY LINE
    // Left without reset, so a release of RSTN near an edge can't leave the
    // bits one sample behind the history count. Its contents are masked until
    // the history is full.
    always_ff @(posedge CLK) begin
        first  <= {first[1:0], DOUT};
        second <= {second[1:0], DOUT2};
    end

    // START-UP COUNT AND HISTORY
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            enabled <= 1'b0;
            count   <= '0;
            history <= '0;
        end else begin
            enabled <= EN2;
            history <= {history[1:0], 1'b1};
            if (!enabled)
                count <= '0;
            else if (count != 6'(STARTUP))
                count <= count + 6'd1;
        end
    end

    assign cascaded = count == 6'(STARTUP);

    // WORD
    // With Y = 2 d - 1 the second difference of Y2 is 2 (d[0] - 2 d[1] + d[2]),
    // so its weight of 4 becomes a shift by 3.
    assign gsm_word   = first[2] ? 6'sd1 : -6'sd1;
    assign difference = $signed({5'd0, second[0]}) + $signed({5'd0, second[2]})
                      - $signed({4'd0, second[1], 1'b0});
    assign word       = cascaded ? gsm_word + (difference <<< 3) : gsm_word;

    // OUTPUT REGISTER
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            YOUT  <= '0;
            VALID <= 1'b0;
        end else begin
            YOUT  <= history[2] ? word : '0;
            VALID <= history[2];
        end
    end

endmodule
