# Sequencer place and route

.PHONY: flow

# Run the stock OpenROAD flow and report its figures
flow:
	bash flow/run_flow.sh
