// A module that declares no net
module central_five ();
endmodule
