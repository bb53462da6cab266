# `bobtau cs` arguments that must be refused with one line and exit 2, or that have a physical
# meaning and must print a table. Each refused case names a piece of the line expected.
base: ["--gm", "2m", "--rd", "25k", "--rs", "10k", "--cgs", "40f", "--cgd", "8f", "--cl", "100f"]
refused:
  - {change: {"--gm": "0"}, says: "--gm: '0' must be greater than zero"}
  - {change: {"--gm": "-2m"}, says: "--gm: '-2m' must be greater than zero"}
  - {change: {"--rd": "0"}, says: "--rd: '0' must be greater than zero"}
  - {change: {"--rd": "-25k"}, says: "--rd: '-25k' must be greater than zero"}
  - {change: {"--rs": "0"}, says: "--rs: '0' must be greater than zero"}
  - {change: {"--rs": "-10k"}, says: "--rs: '-10k' must be greater than zero"}
  - {change: {"--cgs": "-40f"}, says: "--cgs: '-40f' must not be negative"}
  - {change: {"--cl": "-1f"}, says: "--cl: '-1f' must not be negative"}
  - {change: {"--cdb": "-1f"}, says: "--cdb: '-1f' must not be negative"}
  - {change: {"--gds": "-1u"}, says: "--gds: '-1u' must not be negative"}
  - {change: {"--gm": "2mV"}, says: "--gm: '2mV' is not in S"}
  - {change: {"--cgd": "8fH"}, says: "--cgd: '8fH' is not in F"}
  - {change: {"--cgd": "nan"}, says: "--cgd: can't read 'nan'"}
  - {change: {"--cgd": "inf"}, says: "--cgd: can't read 'inf'"}
  - {change: {"--cgd": ""}, says: "--cgd: no value given"}
  - {change: {"--rs": "1e-300", "--rd": "1e-300", "--gm": "1e-300"}, says: "out of floating-point range"}
  - {change: {"--cl": "1e300"}, says: "out of floating-point range"}
  - {drop: "--cl", says: "the following arguments are required: --cl"}
  - {extra: ["--nokit", "1"], says: "unrecognized arguments: --nokit 1"}
  - {extra: ["--gm", "3m"], says: "--gm is given twice"}
  - {extra: ["--cd", "-1f"], says: "unrecognized arguments: --cd"}
  - {change: {"--gm": "-inf"}, says: "--gm: can't read '-inf'"}
  - {change: {"--rd": "25K"}, says: "--rd: '25K' is not in Ohm"}
  - {change: {"--cgs": "1e-400"}, says: "--cgs: '1e-400' is out of floating-point range"}
accepted:
  - {change: {"--cgd": "0"}, none: ["zero gm/Cgd"]}
  - {change: {"--cgs": "0", "--cl": "0"}, none: ["p2 exact"]}
  - {change: {"--cgs": "0", "--cgd": "0", "--cl": "0"}, none: ["zero gm/Cgd", "p1 exact", "p2 exact", "p1 estimate -1/A", "Miller input pole", "Miller output pole"]}
  - {change: {"--gm": "1e-300"}, none: []}
