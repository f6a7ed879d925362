"""ROTAZ product Python: measurement functions (measure), the production gain-trim
procedure (trim) and its sign-off bench (trim_bench). The ROTAZ specification, section 4."""
