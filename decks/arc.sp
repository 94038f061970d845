* irvex arc @CELL@ related @RELATED@ at @CORNER@
@BODY@