def run(results_root, nominal_root, corner, cells, report, out) -> int:
    raise NotImplementedError("compare is being written")
