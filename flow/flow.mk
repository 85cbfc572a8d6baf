# The logic through the stock OpenROAD flow, run from the project root
.PHONY: flow flow-clean

flow:
	bash flow/run.sh
	python3 -m shaflash.flow

flow-clean:
	rm -rf build/flow
