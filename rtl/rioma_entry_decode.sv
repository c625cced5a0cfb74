// Bank words of an entry's level, formed in the ref domain for the ck_sd stage.
(* keep_hierarchy *)
module rioma_entry_decode
  import rioma_pkg::*;
(
  input  logic [ENTRY_BITS-1:0] entry,
  output logic [WORD_BITS-1:0] word         // valid, shaped fraction, wrap, binary plus one, binary, units
);

  logic [LEVEL_CODE_BITS-1:0] level;
  logic [7:0] code;
  logic [14:0] thermometer;
  logic [3:0] binary;

  assign level = entry[ENTRY_BITS-2] ? entry[2*LEVEL_CODE_BITS-1:LEVEL_CODE_BITS] : entry[LEVEL_CODE_BITS-1:0];
  assign code = level[LEVEL_CODE_BITS-1:SHAPED_BITS];

  rioma_decode decode (
    .code(code),
    .thermometer(thermometer),
    .binary(binary)
  );

  assign word = {entry[ENTRY_BITS-1], level[SHAPED_BITS-1:0], &binary, binary + 4'd1, binary, thermometer};

endmodule
