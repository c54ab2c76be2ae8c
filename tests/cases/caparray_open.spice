* Stand-in for caparray with half B left open, a test fixture only
.subckt caparray BOT A B VSS
ca A BOT {ca_value}
.ends caparray
