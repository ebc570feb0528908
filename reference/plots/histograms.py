from pathlib import Path

from plots.summary import ASSUMPTION


def histogram(path, title, label, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = list(dict.fromkeys(figure.panel for figure in figures))
    columns = min(3, len(panels))
    rows = -(-len(panels) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(1 + 5.5 * columns, 0.5 + 4 * rows), squeeze=False)
    for plot in axes.flat[len(panels):]:
        plot.set_visible(False)
    for plot, panel in zip(axes.flat, panels):
        chosen = [item for item in figures if item.panel == panel]
        groups = list(dict.fromkeys(item.group for item in chosen))
        data = [[item.error for item in chosen if item.group == group] for group in groups]
        plot.hist(data, bins=30, stacked=True, label=groups)
        plot.set_xlabel(label)
        plot.set_ylabel("figures")
        plot.set_title(f"{panel} ({len(chosen)} figures)" if panel else f"{len(chosen)} figures")
        plot.legend(fontsize="small")
    figure.suptitle(title)
    figure.text(0.01, 0.01, ASSUMPTION, fontsize="x-small")
    figure.tight_layout(rect=(0, 0.04, 1, 0.96))
    figure.savefig(Path(path), dpi=120)
    plt.close(figure)
