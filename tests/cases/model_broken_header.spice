* deliberately broken header for the driver test
.model broken nmos(level = 99 vto = )
Xbad a b c nonexistent_subckt
