// A gate with one input left undriven, which Yosys warns about

module undriven (
    input  a,
    output y
);
    wire floating;

    assign y = a & floating;
endmodule
