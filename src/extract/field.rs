//! Capacitance per unit length of line cross-sections over a grounded substrate, from a 2-D field solve.

use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

/// Vacuum permittivity, aF/um
pub const EPSILON_0: f64 = 8.854_187_8128;

/// Coordinates closer than this are one grid line, um
const SNAP: f64 = 1e-9;

// ITF

#[derive(Debug, Clone, PartialEq)]
pub struct Dielectric {
    pub name: String,
    pub thickness: f64, // um
    pub permittivity: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Conductor {
    pub name: String,
    pub thickness: f64,   // um
    pub width_min: f64,   // um
    pub spacing_min: f64, // um
}

#[derive(Debug, Clone, PartialEq)]
pub enum Entry {
    Dielectric(Dielectric),
    Conductor(Conductor),
}

/// The layers of an ITF file, top down as listed
#[derive(Debug, Clone, PartialEq)]
pub struct Itf {
    pub path: PathBuf,
    pub entries: Vec<Entry>,
}

const DIELECTRIC_KEYS: [&str; 2] = ["THICKNESS", "ER"];
const CONDUCTOR_KEYS: [&str; 5] = ["THICKNESS", "WMIN", "SMIN", "RPSQ", "LAYER_TYPE"];
const VIA_KEYS: [&str; 4] = ["FROM", "TO", "AREA", "RPV"];

pub fn read_itf(path: &Path) -> Result<Itf> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the ITF file {}", path.display()))?;
    parse_itf(&text, path)
}

/// Parses TECHNOLOGY, DIELECTRIC, CONDUCTOR and VIA lines, each on one line, and `$` comments.
/// Any other line, a key that is not read, or a missing or non-positive value fails with the
/// file and the line.
pub fn parse_itf(text: &str, path: &Path) -> Result<Itf> {
    let mut entries = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('$') {
            continue;
        }
        let entry = parse_line(trimmed).with_context(|| format!("{} line {}: {trimmed}", path.display(), index + 1))?;
        if let Some(entry) = entry {
            entries.push(entry);
        }
    }

    let mut names: Vec<&str> = Vec::new();
    for entry in &entries {
        if let Entry::Conductor(conductor) = entry {
            if names.contains(&conductor.name.as_str()) {
                bail!("{}: CONDUCTOR {} is listed twice", path.display(), conductor.name);
            }
            names.push(&conductor.name);
        }
    }
    if !entries.iter().any(|entry| matches!(entry, Entry::Dielectric(_))) {
        bail!("{}: no DIELECTRIC line", path.display());
    }
    Ok(Itf { path: path.to_path_buf(), entries })
}

fn parse_line(line: &str) -> Result<Option<Entry>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["TECHNOLOGY", "=", _] => return Ok(None),
        [word] if word.starts_with("TECHNOLOGY=") && word.len() > "TECHNOLOGY=".len() => return Ok(None),
        _ => {}
    }

    let (Some(open), Some(close)) = (line.find('{'), line.rfind('}')) else {
        bail!("not a line of the ITF format read here");
    };
    if close < open || !line[close + 1..].trim().is_empty() {
        bail!("not a line of the ITF format read here");
    }
    let head: Vec<&str> = line[..open].split_whitespace().collect();
    let [keyword, name] = head[..] else {
        bail!("not a line of the ITF format read here");
    };
    let mut pairs: Vec<(&str, &str)> = Vec::new();
    for word in line[open + 1..close].split_whitespace() {
        let Some((key, value)) = word.split_once('=').filter(|(k, v)| !k.is_empty() && !v.is_empty()) else {
            bail!("`{word}` is not KEY=VALUE");
        };
        if pairs.iter().any(|(k, _)| *k == key) {
            bail!("{key} is given twice");
        }
        pairs.push((key, value));
    }

    let known: &[&str] = match keyword {
        "DIELECTRIC" => &DIELECTRIC_KEYS,
        "CONDUCTOR" => &CONDUCTOR_KEYS,
        "VIA" => &VIA_KEYS,
        _ => bail!("{keyword} is not a keyword read here"),
    };
    if let Some((key, _)) = pairs.iter().find(|(key, _)| !known.contains(key)) {
        bail!("{key} of a {keyword} is not read by the field solve");
    }
    let has = |key: &str| pairs.iter().any(|(k, _)| *k == key);
    let number = |key: &str| -> Result<f64> {
        let (_, value) = pairs.iter().find(|(k, _)| *k == key).ok_or_else(|| anyhow!("{keyword} {name} has no {key}"))?;
        match value.parse::<f64>() {
            Ok(number) if number.is_finite() && number > 0.0 => Ok(number),
            _ => bail!("{key}={value} of {name} is not a positive number"),
        }
    };
    Ok(match keyword {
        "DIELECTRIC" => Some(Entry::Dielectric(Dielectric { name: name.into(), thickness: number("THICKNESS")?, permittivity: number("ER")? })),
        "CONDUCTOR" => {
            if has("RPSQ") {
                number("RPSQ")?;
            }
            Some(Entry::Conductor(Conductor {
                name: name.into(),
                thickness: number("THICKNESS")?,
                width_min: number("WMIN")?,
                spacing_min: number("SMIN")?,
            }))
        }
        _ => {
            number("AREA")?;
            number("RPV")?;
            for key in ["FROM", "TO"] {
                if !has(key) {
                    bail!("VIA {name} has no {key}");
                }
            }
            None
        }
    })
}

// STACK

/// A dielectric layer, z in um over the ground plane
#[derive(Debug, Clone, PartialEq)]
pub struct Layer {
    pub name: String,
    pub bottom: f64,
    pub top: f64,
    pub permittivity: f64,
}

/// Planar dielectrics from the ground plane at z = 0 upward, without gaps
#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    layers: Vec<Layer>,
}

impl Stack {
    /// Layers as (name, thickness, relative permittivity), bottom up
    pub fn new(layers: &[(&str, f64, f64)]) -> Result<Stack> {
        if layers.is_empty() {
            bail!("a stack needs at least one dielectric");
        }
        let mut built = Vec::new();
        let mut z = 0.0;
        for &(name, thickness, permittivity) in layers {
            if !(thickness.is_finite() && thickness > 0.0 && permittivity.is_finite() && permittivity > 0.0) {
                bail!("dielectric {name} has thickness {thickness} and permittivity {permittivity}; both must be positive");
            }
            built.push(Layer { name: name.into(), bottom: z, top: z + thickness, permittivity });
            z += thickness;
        }
        Ok(Stack { layers: built })
    }

    pub fn layers(&self) -> &[Layer] {
        &self.layers
    }

    pub fn top(&self) -> f64 {
        self.layers.last().map_or(0.0, |layer| layer.top)
    }

    /// Relative permittivity at height z; on an interface the layer above
    pub fn permittivity_at(&self, z: f64) -> f64 {
        self.layers.iter().find(|layer| z < layer.top).unwrap_or(&self.layers[self.layers.len() - 1]).permittivity
    }
}

/// A conductor of the ITF placed on the stack
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub conductor: Conductor,
    pub bottom: f64, // um over the ground plane
}

/// A dielectric whose thickness was changed to put a conductor at a given height
#[derive(Debug, Clone, PartialEq)]
pub struct Trim {
    pub layer: String,
    pub from: f64, // um
    pub to: f64,   // um
}

/// The ITF stack from the bottom of one dielectric upward, with its conductors
#[derive(Debug, Clone, PartialEq)]
pub struct Process {
    pub itf: PathBuf,
    pub ground: String,
    pub stack: Stack,
    pub conductors: Vec<Placement>,
    pub trims: Vec<Trim>,
    dielectrics: Vec<Dielectric>, // bottom up
    below: Vec<usize>,            // for each conductor, the dielectric directly below it
}

impl Itf {
    /// Places the ground plane at the bottom of the dielectric `ground` and drops the layers below
    /// it. A conductor's bottom lies at the bottom of the dielectric listed directly above it, as
    /// in the ITF format, and it is embedded in that dielectric.
    pub fn process(&self, ground: &str) -> Result<Process> {
        let file = self.path.display();
        let bottom_up: Vec<&Entry> = self.entries.iter().rev().collect();
        let matches: Vec<usize> = bottom_up.iter().enumerate().filter(|(_, e)| matches!(e, Entry::Dielectric(d) if d.name == ground)).map(|(k, _)| k).collect();
        let start = match matches.as_slice() {
            [only] => *only,
            [] => bail!("{file}: no DIELECTRIC {ground} to put the ground plane under"),
            _ => bail!("{file}: DIELECTRIC {ground} is listed {} times, so the ground plane is ambiguous", matches.len()),
        };

        let mut dielectrics: Vec<Dielectric> = Vec::new();
        let mut conductors = Vec::new();
        let mut below = Vec::new();
        for (k, entry) in bottom_up.iter().enumerate() {
            match entry {
                Entry::Dielectric(dielectric) if k >= start => dielectrics.push(dielectric.clone()),
                Entry::Dielectric(_) => {}
                Entry::Conductor(conductor) if k >= start => {
                    if !matches!(bottom_up.get(k + 1), Some(Entry::Dielectric(_))) {
                        bail!("{file}: CONDUCTOR {} has no DIELECTRIC listed directly above it", conductor.name);
                    }
                    conductors.push(Placement { conductor: conductor.clone(), bottom: 0.0 });
                    below.push(dielectrics.len() - 1);
                }
                Entry::Conductor(_) => {}
            }
        }
        let mut process = Process { itf: self.path.clone(), ground: ground.into(), stack: Stack { layers: Vec::new() }, conductors, trims: Vec::new(), dielectrics, below };
        process.rebuild()?;
        Ok(process)
    }
}

impl Process {
    fn rebuild(&mut self) -> Result<()> {
        let layers: Vec<(&str, f64, f64)> = self.dielectrics.iter().map(|d| (d.name.as_str(), d.thickness, d.permittivity)).collect();
        self.stack = Stack::new(&layers)?;
        for (placement, under) in self.conductors.iter_mut().zip(&self.below) {
            placement.bottom = self.stack.layers[*under].top;
        }
        Ok(())
    }

    pub fn conductor(&self, name: &str) -> Result<&Placement> {
        self.conductors
            .iter()
            .find(|placement| placement.conductor.name == name)
            .ok_or_else(|| anyhow!("{}: no CONDUCTOR {name} above the bottom of {}", self.itf.display(), self.ground))
    }

    /// Changes the thickness of the dielectric directly below `name` so that its bottom lies at
    /// `height`; everything above moves with it. The dielectric must keep a positive thickness.
    pub fn fit(&mut self, name: &str, height: f64) -> Result<Trim> {
        let index = self.conductors.iter().position(|p| p.conductor.name == name);
        let Some(index) = index else {
            bail!("{}: no CONDUCTOR {name} above the bottom of {}", self.itf.display(), self.ground);
        };
        let under = self.below[index];
        let from = self.dielectrics[under].thickness;
        let to = from + height - self.conductors[index].bottom;
        if !(to.is_finite() && to > SNAP) {
            bail!("{name} cannot be put at {height} um: {} would be {to:.4} um thick", self.dielectrics[under].name);
        }
        self.dielectrics[under].thickness = to;
        self.rebuild()?;
        let trim = Trim { layer: self.dielectrics[under].name.clone(), from, to };
        self.trims.push(trim.clone());
        Ok(trim)
    }
}

// GRID

/// Cell size is `fine` at a conductor edge and grows by `growth` um per um of distance from the
/// nearest edge, up to `coarse`; `halvings` then splits every cell in two that many times
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GridOptions {
    pub fine: f64,
    pub growth: f64,
    pub coarse: f64,
    pub halvings: u32,
}

impl GridOptions {
    pub const STANDARD: GridOptions = GridOptions { fine: 0.01, growth: 0.2, coarse: 1.0, halvings: 0 };

    pub fn halved(self) -> GridOptions {
        GridOptions { halvings: self.halvings + 1, ..self }
    }

    fn check(&self) -> Result<()> {
        let positive = |v: f64| v.is_finite() && v > 0.0;
        if !(positive(self.fine) && positive(self.growth) && positive(self.coarse) && self.fine <= self.coarse) {
            bail!("grid options {self:?}: fine, growth and coarse must be positive, fine no larger than coarse");
        }
        Ok(())
    }
}

/// Grid lines on [first, last] of `breaks` (sorted), graded away from `edges`
fn grid_lines(breaks: &[f64], edges: &[f64], options: &GridOptions) -> Vec<f64> {
    let size = |x: f64| {
        let distance = edges.iter().map(|e| (x - e).abs()).fold(f64::INFINITY, f64::min);
        (options.fine + options.growth * distance).min(options.coarse)
    };
    let mut lines = vec![breaks[0]];
    for pair in breaks.windows(2) {
        let (low, high) = (pair[0], pair[1]);
        let samples = 2000;
        let step = (high - low) / samples as f64;
        let mut density = vec![0.0];
        for k in 0..samples {
            let x = low + (k as f64 + 0.5) * step;
            density.push(density[k] + step / size(x));
        }
        let total = density[samples];
        let cells = (total.ceil() as usize).max(1);
        let mut k = 0;
        for cell in 1..cells {
            let target = total * cell as f64 / cells as f64;
            while density[k + 1] < target {
                k += 1;
            }
            let share = (target - density[k]) / (density[k + 1] - density[k]);
            lines.push(low + (k as f64 + share) * step);
        }
        lines.push(high);
    }
    for _ in 0..options.halvings {
        let mut split = Vec::with_capacity(2 * lines.len());
        for pair in lines.windows(2) {
            split.push(pair[0]);
            split.push(0.5 * (pair[0] + pair[1]));
        }
        split.push(lines[lines.len() - 1]);
        lines = split;
    }
    lines
}

fn sorted_unique(mut values: Vec<f64>) -> Vec<f64> {
    values.sort_by(f64::total_cmp);
    values.dedup_by(|a, b| (*a - *b).abs() < SNAP);
    values
}

// CROSS-SECTION

/// A conductor's cross-section, um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rect {
    pub left: f64,
    pub right: f64,
    pub bottom: f64,
    pub top: f64,
}

/// What holds at the sides and the top of the section
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Boundary {
    ZeroNormalField,
    Grounded,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Section {
    pub stack: Stack,
    pub conductors: Vec<Rect>,
    pub half_width: f64, // sides at x = -half_width and +half_width, um
    pub boundary: Boundary,
    pub grid: GridOptions,
}

/// Capacitance per unit length, aF/um
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitance {
    pub matrix: Vec<Vec<f64>>, // charge on conductor i with conductor j at 1 V and the rest grounded
    pub nodes: usize,
    pub iterations: usize, // of the slowest solve
}

impl Capacitance {
    pub fn coupling(&self, i: usize, j: usize) -> f64 {
        -0.5 * (self.matrix[i][j] + self.matrix[j][i])
    }

    /// Capacitance of conductor i to the ground plane (and a grounded box)
    pub fn ground(&self, i: usize) -> f64 {
        self.matrix[i].iter().sum()
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Node {
    Free,
    Ground,
    Conductor(usize),
}

/// Solves Laplace's equation on a tensor grid of nodes, one solve per conductor, and takes each
/// conductor's charge as the flux leaving its nodes
pub fn capacitance(section: &Section) -> Result<Capacitance> {
    section.grid.check()?;
    let half = section.half_width;
    let height = section.stack.top();
    if !(half.is_finite() && half > 0.0) {
        bail!("the half width of the section must be positive, not {half}");
    }
    if section.conductors.is_empty() {
        bail!("a section needs at least one conductor");
    }
    for (k, rect) in section.conductors.iter().enumerate() {
        let inside = rect.left > -half && rect.right < half && rect.bottom > 0.0 && rect.top < height;
        if !(rect.left < rect.right && rect.bottom < rect.top && inside) {
            bail!("conductor {k} {rect:?} is not a rectangle inside the section and clear of the ground plane");
        }
        for (m, other) in section.conductors.iter().enumerate().skip(k + 1) {
            let apart = rect.right + SNAP < other.left || other.right + SNAP < rect.left || rect.top + SNAP < other.bottom || other.top + SNAP < rect.bottom;
            if !apart {
                bail!("conductors {k} and {m} touch or overlap");
            }
        }
    }

    // GRID
    let mut x_breaks = vec![-half, half];
    let mut z_breaks = vec![0.0, height];
    let (mut x_edges, mut z_edges) = (Vec::new(), Vec::new());
    for rect in &section.conductors {
        x_edges.extend([rect.left, rect.right]);
        z_edges.extend([rect.bottom, rect.top]);
    }
    x_breaks.extend(&x_edges);
    z_breaks.extend(&z_edges);
    z_breaks.extend(section.stack.layers.iter().map(|layer| layer.top));
    let xs = grid_lines(&sorted_unique(x_breaks), &x_edges, &section.grid);
    let zs = grid_lines(&sorted_unique(z_breaks), &z_edges, &section.grid);
    let (nx, nz) = (xs.len(), zs.len());
    let at = |i: usize, j: usize| j * nx + i;

    // NODES
    let mut kinds = vec![Node::Free; nx * nz];
    for j in 0..nz {
        for i in 0..nx {
            let (x, z) = (xs[i], zs[j]);
            let outer = i == 0 || i == nx - 1 || j == nz - 1;
            kinds[at(i, j)] = if j == 0 || (outer && section.boundary == Boundary::Grounded) {
                Node::Ground
            } else {
                section
                    .conductors
                    .iter()
                    .position(|r| x > r.left - SNAP && x < r.right + SNAP && z > r.bottom - SNAP && z < r.top + SNAP)
                    .map_or(Node::Free, Node::Conductor)
            };
        }
    }

    // EDGE WEIGHTS
    let cell_permittivity: Vec<f64> = zs.windows(2).map(|pair| section.stack.permittivity_at(0.5 * (pair[0] + pair[1]))).collect();
    let mut east = vec![0.0; nx * nz];
    let mut north = vec![0.0; nx * nz];
    for j in 0..nz {
        for i in 0..nx {
            if i + 1 < nx {
                let below = if j > 0 { cell_permittivity[j - 1] * (zs[j] - zs[j - 1]) } else { 0.0 };
                let above = if j + 1 < nz { cell_permittivity[j] * (zs[j + 1] - zs[j]) } else { 0.0 };
                east[at(i, j)] = 0.5 * (below + above) / (xs[i + 1] - xs[i]);
            }
            if j + 1 < nz {
                let width = if i > 0 { xs[i] - xs[i - 1] } else { 0.0 } + if i + 1 < nx { xs[i + 1] - xs[i] } else { 0.0 };
                north[at(i, j)] = 0.5 * cell_permittivity[j] * width / (zs[j + 1] - zs[j]);
            }
        }
    }
    let operator = Operator { nx, nz, east, north };

    // SOLVES
    let free: Vec<bool> = kinds.iter().map(|kind| *kind == Node::Free).collect();
    let mut diagonal = operator.diagonal();
    for (value, &is_free) in diagonal.iter_mut().zip(&free) {
        if !is_free {
            *value = 1.0;
        }
    }
    let count = section.conductors.len();
    let mut matrix = vec![vec![0.0; count]; count];
    let mut iterations = 0;
    let mut scratch = vec![0.0; nx * nz];
    for driven in 0..count {
        let fixed: Vec<f64> = kinds.iter().map(|kind| if *kind == Node::Conductor(driven) { 1.0 } else { 0.0 }).collect();
        operator.apply(&fixed, &mut scratch);
        let rhs: Vec<f64> = scratch.iter().zip(&free).map(|(value, &is_free)| if is_free { -value } else { 0.0 }).collect();
        let apply = |vector: &[f64], out: &mut [f64]| {
            operator.apply(vector, out);
            for (value, &is_free) in out.iter_mut().zip(&free) {
                if !is_free {
                    *value = 0.0;
                }
            }
        };
        let solved = conjugate_gradient(apply, &rhs, &diagonal, 1e-10, 100 * (nx + nz))
            .with_context(|| format!("field solve with conductor {driven} at 1 V on {nx} x {nz} nodes"))?;
        iterations = iterations.max(solved.iterations);
        let potential: Vec<f64> = fixed.iter().zip(&solved.x).map(|(a, b)| a + b).collect();
        operator.apply(&potential, &mut scratch);
        for (kind, flux) in kinds.iter().zip(&scratch) {
            if let &Node::Conductor(k) = kind {
                matrix[k][driven] += EPSILON_0 * flux;
            }
        }
    }
    Ok(Capacitance { matrix, nodes: nx * nz, iterations })
}

/// Five-point finite-volume operator: `east` and `north` are the weights of the edges leaving a
/// node in +x and +z, and a node's row is the sum of its edge weights times potential differences
struct Operator {
    nx: usize,
    nz: usize,
    east: Vec<f64>,
    north: Vec<f64>,
}

impl Operator {
    fn apply(&self, x: &[f64], out: &mut [f64]) {
        out.fill(0.0);
        let nx = self.nx;
        for j in 0..self.nz {
            let row = j * nx;
            for i in 0..nx - 1 {
                let n = row + i;
                let flux = self.east[n] * (x[n] - x[n + 1]);
                out[n] += flux;
                out[n + 1] -= flux;
            }
            if j + 1 < self.nz {
                for i in 0..nx {
                    let n = row + i;
                    let flux = self.north[n] * (x[n] - x[n + nx]);
                    out[n] += flux;
                    out[n + nx] -= flux;
                }
            }
        }
    }

    fn diagonal(&self) -> Vec<f64> {
        let nx = self.nx;
        let mut diagonal = vec![0.0; nx * self.nz];
        for n in 0..diagonal.len() {
            diagonal[n] += self.east[n] + self.north[n];
            if n % nx + 1 < nx {
                diagonal[n + 1] += self.east[n];
            }
            if n + nx < diagonal.len() {
                diagonal[n + nx] += self.north[n];
            }
        }
        diagonal
    }
}

// CONJUGATE GRADIENTS

#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub x: Vec<f64>,
    pub iterations: usize,
    pub residual: f64, // relative to the right-hand side
}

/// Solves A x = b for a symmetric positive definite A given as `apply` (out = A v), with the
/// Jacobi preconditioner `diagonal`, until the residual is `tolerance` times that of x = 0.
/// Fails on inputs of unequal length, a diagonal or right-hand side that is not finite or a
/// diagonal that is not positive, a direction of no positive curvature, and no convergence
/// within `max_iterations`.
pub fn conjugate_gradient<F: Fn(&[f64], &mut [f64])>(apply: F, b: &[f64], diagonal: &[f64], tolerance: f64, max_iterations: usize) -> Result<Solution> {
    let n = b.len();
    if diagonal.len() != n {
        bail!("the diagonal has {} entries and the right-hand side {n}", diagonal.len());
    }
    if !(tolerance.is_finite() && tolerance > 0.0 && tolerance < 1.0) {
        bail!("the tolerance must lie between 0 and 1, not {tolerance}");
    }
    if let Some(k) = diagonal.iter().position(|d| !(d.is_finite() && *d > 0.0)) {
        bail!("diagonal entry {k} is {}, not a positive number", diagonal[k]);
    }
    if let Some(k) = b.iter().position(|v| !v.is_finite()) {
        bail!("right-hand side entry {k} is {}", b[k]);
    }

    let dot = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(x, y)| x * y).sum::<f64>();
    let norm_b = dot(b, b).sqrt();
    let mut x = vec![0.0; n];
    if norm_b == 0.0 {
        return Ok(Solution { x, iterations: 0, residual: 0.0 });
    }
    let mut r = b.to_vec();
    let mut z: Vec<f64> = r.iter().zip(diagonal).map(|(r, d)| r / d).collect();
    let mut p = z.clone();
    let mut q = vec![0.0; n];
    let mut rz = dot(&r, &z);
    for iteration in 1..=max_iterations {
        apply(&p, &mut q);
        let curvature = dot(&p, &q);
        if !(curvature.is_finite() && curvature > 0.0) {
            bail!("the matrix is not positive definite: p.Ap = {curvature} at iteration {iteration}");
        }
        let alpha = rz / curvature;
        for k in 0..n {
            x[k] += alpha * p[k];
            r[k] -= alpha * q[k];
        }
        let residual = dot(&r, &r).sqrt() / norm_b;
        if residual <= tolerance {
            return Ok(Solution { x, iterations: iteration, residual });
        }
        for k in 0..n {
            z[k] = r[k] / diagonal[k];
        }
        let rz_next = dot(&r, &z);
        let beta = rz_next / rz;
        rz = rz_next;
        for k in 0..n {
            p[k] = z[k] + beta * p[k];
        }
    }
    let residual = dot(&r, &r).sqrt() / norm_b;
    bail!("conjugate gradients did not converge in {max_iterations} iterations: relative residual {residual:.2e}, {tolerance:.0e} asked")
}

// LINE PAIRS

/// Two lines of one conductor layer, side by side at `spacing`
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub spacing: f64,  // um
    pub coupling: f64, // aF/um
    pub ground: f64,   // aF/um, each line
    pub nodes: usize,
}

/// Side distance of the section from the pair, um
pub const MARGIN: f64 = 20.0;

pub fn line_pair(process: &Process, conductor: &str, width: f64, spacing: f64, boundary: Boundary, grid: GridOptions) -> Result<Pair> {
    let placement = process.conductor(conductor)?;
    if !(width.is_finite() && width > 0.0 && spacing.is_finite() && spacing > 0.0) {
        bail!("width {width} um and spacing {spacing} um must be positive");
    }
    let (bottom, top) = (placement.bottom, placement.bottom + placement.conductor.thickness);
    let conductors = vec![
        Rect { left: -0.5 * spacing - width, right: -0.5 * spacing, bottom, top },
        Rect { left: 0.5 * spacing, right: 0.5 * spacing + width, bottom, top },
    ];
    let section = Section { stack: process.stack.clone(), conductors, half_width: 0.5 * spacing + width + MARGIN, boundary, grid };
    let solved = capacitance(&section)?;
    Ok(Pair { spacing, coupling: solved.coupling(0, 1), ground: 0.5 * (solved.ground(0) + solved.ground(1)), nodes: solved.nodes })
}

#[cfg(test)]
mod tests {
    use super::*;
    use nalgebra::{DMatrix, DVector};

    fn dense(matrix: &DMatrix<f64>) -> impl Fn(&[f64], &mut [f64]) + '_ {
        move |v: &[f64], out: &mut [f64]| {
            let product = matrix * DVector::from_column_slice(v);
            out.copy_from_slice(product.as_slice());
        }
    }

    fn fails<T: std::fmt::Debug>(result: Result<T>, reason: &str) {
        let message = format!("{:#}", result.unwrap_err());
        assert!(message.contains(reason), "'{message}' does not name '{reason}'");
    }

    #[test]
    fn small_system_with_known_answer() {
        let a = DMatrix::from_row_slice(3, 3, &[4.0, 1.0, 0.0, 1.0, 3.0, 1.0, 0.0, 1.0, 2.0]);
        let known = [1.0, -2.0, 3.0];
        let b = &a * DVector::from_column_slice(&known);
        let diagonal = [4.0, 3.0, 2.0];
        let solved = conjugate_gradient(dense(&a), b.as_slice(), &diagonal, 1e-12, 3).unwrap();
        for (x, k) in solved.x.iter().zip(known) {
            assert!((x - k).abs() < 1e-10, "{:?}", solved.x);
        }
        fails(conjugate_gradient(dense(&a), b.as_slice(), &diagonal, 1e-12, 2), "did not converge in 2 iterations");
    }

    #[test]
    fn chain_against_cholesky() {
        let n = 40;
        let mut a = DMatrix::zeros(n, n);
        for k in 0..n {
            a[(k, k)] = 2.0 + 0.1 * k as f64;
            if k + 1 < n {
                a[(k, k + 1)] = -1.0;
                a[(k + 1, k)] = -1.0;
            }
        }
        let b = DVector::from_fn(n, |k, _| (k as f64 * 0.3).sin());
        let exact = a.clone().cholesky().unwrap().solve(&b);
        let diagonal: Vec<f64> = (0..n).map(|k| a[(k, k)]).collect();
        let solved = conjugate_gradient(dense(&a), b.as_slice(), &diagonal, 1e-12, 200).unwrap();
        assert!(solved.residual <= 1e-12);
        for (x, e) in solved.x.iter().zip(exact.iter()) {
            assert!((x - e).abs() < 1e-9 * exact.amax(), "{x} against {e}");
        }
    }

    #[test]
    fn zero_right_hand_side() {
        let a = DMatrix::<f64>::identity(2, 2);
        let solved = conjugate_gradient(dense(&a), &[0.0, 0.0], &[1.0, 1.0], 1e-8, 1).unwrap();
        assert_eq!((solved.x, solved.iterations), (vec![0.0, 0.0], 0));
    }

    #[test]
    fn bad_inputs_fail() {
        let a = DMatrix::<f64>::identity(2, 2);
        fails(conjugate_gradient(dense(&a), &[1.0, 1.0], &[1.0], 1e-8, 10), "the diagonal has 1 entries");
        fails(conjugate_gradient(dense(&a), &[1.0, 1.0], &[1.0, 0.0], 1e-8, 10), "diagonal entry 1 is 0");
        fails(conjugate_gradient(dense(&a), &[1.0, 1.0], &[1.0, -1e-300], 1e-8, 10), "diagonal entry 1");
        fails(conjugate_gradient(dense(&a), &[1.0, f64::NAN], &[1.0, 1.0], 1e-8, 10), "right-hand side entry 1");
        fails(conjugate_gradient(dense(&a), &[1.0, 1.0], &[1.0, 1.0], 0.0, 10), "tolerance must lie between 0 and 1");
        fails(conjugate_gradient(dense(&a), &[1.0, 1.0], &[1.0, 1.0], 1.0, 10), "tolerance must lie between 0 and 1");
        let indefinite = DMatrix::from_row_slice(2, 2, &[1.0, 0.0, 0.0, -1.0]);
        fails(conjugate_gradient(dense(&indefinite), &[0.0, 1.0], &[1.0, 1.0], 1e-8, 10), "not positive definite");
        let tiny = conjugate_gradient(dense(&a), &[1.0, 1.0], &[1.0, 1.0], 1e-300, 10).unwrap();
        assert_eq!(tiny.x, vec![1.0, 1.0]);
    }

    #[test]
    fn grid_keeps_breaks_and_halves() {
        let options = GridOptions { fine: 0.1, growth: 0.5, coarse: 2.0, halvings: 0 };
        let lines = grid_lines(&[0.0, 1.0, 10.0], &[1.0], &options);
        assert!(lines.contains(&1.0) && lines[0] == 0.0 && lines[lines.len() - 1] == 10.0);
        let widths: Vec<f64> = lines.windows(2).map(|p| p[1] - p[0]).collect();
        assert!(widths.iter().all(|&w| w > 0.0 && w <= 2.0 + 1e-9), "{widths:?}");
        assert!(widths[0] > widths[widths.len() / 4], "cells shrink toward the edge at 1: {widths:?}");
        let halved = grid_lines(&[0.0, 1.0, 10.0], &[1.0], &options.halved());
        assert_eq!(halved.len(), 2 * lines.len() - 1);
        assert!(lines.iter().all(|x| halved.contains(x)));
    }

    #[test]
    fn grid_options_must_be_positive() {
        for options in [
            GridOptions { fine: 0.0, ..GridOptions::STANDARD },
            GridOptions { growth: -0.1, ..GridOptions::STANDARD },
            GridOptions { coarse: f64::NAN, ..GridOptions::STANDARD },
            GridOptions { fine: 1.01, coarse: 1.0, ..GridOptions::STANDARD },
        ] {
            fails(options.check(), "must be positive");
        }
        GridOptions { fine: 1.0, coarse: 1.0, ..GridOptions::STANDARD }.check().unwrap();
    }

    #[test]
    fn stack_layers_and_permittivity() {
        let stack = Stack::new(&[("a", 1.0, 2.0), ("b", 0.5, 7.0)]).unwrap();
        assert_eq!(stack.top(), 1.5);
        assert_eq!((stack.permittivity_at(0.5), stack.permittivity_at(1.0), stack.permittivity_at(1.4)), (2.0, 7.0, 7.0));
        fails(Stack::new(&[("a", 0.0, 2.0)]), "must be positive");
        fails(Stack::new(&[("a", 1.0, -2.0)]), "must be positive");
        fails(Stack::new(&[]), "at least one dielectric");
    }

    #[test]
    fn charges_balance_and_the_matrix_is_symmetric() {
        let stack = Stack::new(&[("low", 0.5, 3.0), ("high", 2.0, 5.0)]).unwrap();
        let conductors = vec![
            Rect { left: -0.6, right: -0.1, bottom: 0.3, top: 0.7 },
            Rect { left: 0.2, right: 0.4, bottom: 0.6, top: 0.9 },
        ];
        let section = Section { stack, conductors, half_width: 3.0, boundary: Boundary::ZeroNormalField, grid: GridOptions { fine: 0.05, ..GridOptions::STANDARD } };
        let solved = capacitance(&section).unwrap();
        let m = &solved.matrix;
        assert!((m[0][1] - m[1][0]).abs() < 1e-6 * m[0][0], "{m:?}");
        assert!(m[0][0] > 0.0 && m[1][1] > 0.0 && m[0][1] < 0.0, "{m:?}");
        assert!(solved.ground(0) > 0.0 && solved.ground(1) > 0.0);
    }

    #[test]
    fn sections_that_cannot_be_solved_fail() {
        let stack = Stack::new(&[("ox", 2.0, 4.0)]).unwrap();
        let rect = Rect { left: -0.5, right: 0.5, bottom: 0.5, top: 1.0 };
        let section = |conductors: Vec<Rect>, half_width: f64| Section { stack: stack.clone(), conductors, half_width, boundary: Boundary::ZeroNormalField, grid: GridOptions::STANDARD };
        capacitance(&section(vec![rect], 0.51)).unwrap();
        fails(capacitance(&section(vec![rect], 0.5)), "is not a rectangle inside the section");
        fails(capacitance(&section(vec![Rect { bottom: 0.0, ..rect }], 3.0)), "clear of the ground plane");
        fails(capacitance(&section(vec![Rect { top: 2.0, ..rect }], 3.0)), "inside the section");
        fails(capacitance(&section(vec![Rect { right: -0.5, ..rect }], 3.0)), "is not a rectangle");
        let beside = Rect { left: 0.5, right: 1.0, ..rect };
        fails(capacitance(&section(vec![rect, beside], 3.0)), "touch or overlap");
        capacitance(&section(vec![rect, Rect { left: 0.51, ..beside }], 3.0)).unwrap();
        fails(capacitance(&section(vec![], 3.0)), "at least one conductor");
        fails(capacitance(&section(vec![rect], 0.0)), "half width");
    }
}
