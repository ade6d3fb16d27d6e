// Reset synchroniser

module reset_sync (
    input  logic clk,
    input  logic arst_n,
    output logic srst_n
);

  logic meta;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {srst_n, meta} <= 2'b00;
    else         {srst_n, meta} <= {meta, 1'b1};

endmodule
