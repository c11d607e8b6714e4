* Case @CASE@: every PMOS at its offset
@AGES@
@ECHOES@

@RUNS@
