* nodesets for the powerup bench: filled in when the shifter's keeper nodes are known
