* test cell
.subckt core a b gate other vss
.ends core
