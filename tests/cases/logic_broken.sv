module logic_broken;
    logic value;
    assign value = missing_net &;
endmodule
