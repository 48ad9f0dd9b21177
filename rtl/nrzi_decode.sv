// NRZI decoder, a held level giving 1 and a toggle giving 0.
module nrzi_decode (
  input  logic       word_clock,
  input  logic       rst_n,
  input  logic [8:0] line_bits,    // picked levels, oldest in bit 0
  input  logic [3:0] line_count,
  output logic [8:0] bits,         // decoded, oldest in bit 0
  output logic [3:0] bit_count
);

  logic       last;
  logic       level;
  logic [8:0] decoded;

  always_comb begin
    level   = last;
    decoded = '0;
    for (int index = 0; index < 9; index++)
      if (index < int'(line_count)) begin
        decoded[index] = ~(line_bits[index] ^ level);
        level          = line_bits[index];
      end
  end

  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      last      <= 1'b0;
      bits      <= '0;
      bit_count <= '0;
    end else begin
      last      <= level;
      bits      <= decoded;
      bit_count <= line_count;
    end

endmodule
