# ==== the CI budget (issue 10) =======================================================
# `make ci-time` measures `make test` on a clean clone on 2 cores and rewrites
# reports/ci_time.md (a measurement: committed with the last figures, not fresh-checked).
.PHONY: ci-time
ci-time:
	@verify/ci_time.sh reports/ci_time.md
