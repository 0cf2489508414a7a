from amquell import AmquellError, ngspice
simulator = ngspice.simulator()
for command in ("quit", "echo after"):
    try:
        simulator.command(command)
        print("passed", command)
    except AmquellError as error:
        print("refused", command, str(error).splitlines()[0])
