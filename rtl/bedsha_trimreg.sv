module bedsha_trimreg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] fuse,
    input  logic       test_en,
    input  logic       serial_data,
    input  logic       load,
    output logic [4:0] trim
);

    localparam logic [4:0] MID_CODE = 5'd16;

    logic [1:0] reset_stages;
    logic       reset_sync_n;
    logic       fuse_taken;
    logic [4:0] shift_word;
    logic       shift_enable;
    logic       load_enable;

    // reset synchroniser: asserted at once, released on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_stages <= 2'b00;
        else        reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_sync_n = reset_stages[1];

    // serial controls
    always_comb begin
        shift_enable = fuse_taken && test_en && !load;
        load_enable  = fuse_taken && test_en && load;
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) shift_word <= 5'd0;
        else if (shift_enable) shift_word <= {shift_word[3:0], serial_data};
    end

    // trim code: mid-code in reset, the fuse code on the first edge after release
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            fuse_taken <= 1'b0;
            trim       <= MID_CODE;
        end else if (!fuse_taken) begin
            fuse_taken <= 1'b1;
            trim       <= fuse;
        end else if (load_enable) begin
            trim <= shift_word;
        end
    end

endmodule
