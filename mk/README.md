# mk/: one Makefile fragment per area, included by the top Makefile before `test:`.
A fragment appends its checks to `RESULTS` (each writes one PASS/FAIL line through
`$(REC)`), adds its products to `all` with `all: <target>`, and keeps its rules,
variables and build folder (`$(B)/<area>/`) to itself.
