// Calibration table decoder for the tamebeam vector modulator.
// Production test writes a 32 x 12-bit table through the load port, one entry per
// {range, state}. Every clock the entry addressed by the current range and state is
// registered onto the DAC codes and polarity bits, so a new state reaches the DACs one
// clock after it is sampled. The host's enable is registered onto en_o the same way. Reset
// clears the table, mutes the outputs (all codes 0) and switches the channel off, so it stays
// off until the table is loaded and the host raises enable.

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic [3:0]  state,
    input  logic        load_en,
    input  logic [4:0]  load_addr,
    input  logic [11:0] load_data,
    input  logic        enable,
    output logic        range_o,
    output logic [4:0]  i_code,
    output logic        i_pol,
    output logic [4:0]  q_code,
    output logic        q_pol,
    output logic        en_o
);

    // entry layout: {q_pol, q_code, i_pol, i_code}
    logic [11:0] table_q [32];
    logic [11:0] entry;

    assign entry = table_q[{range, state}];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 32; index++)
                table_q[index] <= '0;
        end else if (load_en) begin
            table_q[load_addr] <= load_data;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_o <= 1'b0;
            i_code  <= '0;
            i_pol   <= 1'b0;
            q_code  <= '0;
            q_pol   <= 1'b0;
            en_o    <= 1'b0;
        end else begin
            range_o <= range;
            i_code  <= entry[4:0];
            i_pol   <= entry[5];
            q_code  <= entry[10:6];
            q_pol   <= entry[11];
            en_o    <= enable;
        end
    end

endmodule
