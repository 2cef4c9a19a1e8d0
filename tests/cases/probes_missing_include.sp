probe case with a missing include
.include no_such_block.spice
.end
