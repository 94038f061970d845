* irvex input capacitance @CELL@ at @CORNER@
@BODY@