# Flow work folder inside the flow's installation

## Failure

The first run of `flow/run.sh build/dev/flow_try1` finished without an error, but no results appeared under build/dev/flow_try1. The flow had written its logs, objects, reports and results to build/dev/flow_try1 under $FLOW_HOME.

## Cause

The script calls the stock flow as `make -C $FLOW_HOME`, so a relative WORK_HOME is resolved from the flow's own folder, and every output folder of the flow is derived from WORK_HOME.

## Fix

flow/run.sh turns its work folder into an absolute path before it calls make. The folder written under $FLOW_HOME was removed, and a second run left $FLOW_HOME unchanged.
