"""Kit layers and rules, the Magic device cache, drawing helpers and the layout primitives."""
