* Stand-in for caparray: two ideal capacitors, a test fixture only
.subckt caparray BOT A B VSS
ca A BOT {ca_value}
cb B BOT {cb_value}
.ends caparray
