# Flow reports

These files were written by one run of `scripts/flow.sh` (through `signoff sim
signoff/clovane.toml flow --corner tt`): the detailed router's log and the timing reports of
`flow/sta.tcl` at the slow and fast corners. The flow bench's tests read them as a known answer.
