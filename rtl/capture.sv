// Pairs two demultiplexer words into one block of 8 UI by 7 phases.
module capture (
  input  logic        ck4,
  input  logic        word_clock,
  input  logic        rst_n,
  input  logic [27:0] demux_q,
  output logic [55:0] samples,   // time order, index 7 * ui + phase
  output logic [6:0]  history    // last UI of the previous pair
);

  logic [27:0] word_new;
  logic [27:0] word_old;
  logic [55:0] ordered;

  // DEMUX WORDS
  // Taken on the falling edge because the words settle up to 1.2 UI after ck4
  // rises and the falling edge comes 2 UI after it.
  always_ff @(negedge ck4 or negedge rst_n)
    if (!rst_n) begin
      word_new <= '0;
      word_old <= '0;
    end else begin
      word_new <= demux_q;
      word_old <= word_new;
    end

  // TIME ORDER
  always_comb
    for (int ui = 0; ui < 8; ui++)
      for (int phase = 0; phase < 7; phase++)
        if (ui < 4)
          ordered[7 * ui + phase] = word_old[4 * phase + ui];
        else
          ordered[7 * ui + phase] = word_new[4 * phase + ui - 4];

  // PAIR
  always_ff @(posedge word_clock or negedge rst_n)
    if (!rst_n) begin
      samples <= '0;
      history <= '0;
    end else begin
      samples <= ordered;
      history <= samples[55:49];
    end

endmodule
