# a datasheet with no generated block
