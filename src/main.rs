use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "necrun", version, about = "Extract, crunch and characterise sg13g2 flip-flops and latches")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Magic extraction with wire resistance
    Extract(necrun::extract::ExtractArgs),
    /// TICER and TICER+ on a netlist
    Crunch(necrun::rc::CrunchArgs),
    /// Clock-to-Q tables, pin capacitance and Liberty of one cell
    Char(necrun::char::CharArgs),
    /// Elmore delay of an RC net, with an ngspice playback
    Elmore(necrun::elmore::ElmoreArgs),
    /// Elmore fidelity against ngspice on random spanning trees
    Study(necrun::study::StudyArgs),
    /// Every cell of cells/ extracted, crunched and characterised at one corner
    Library(necrun::library::LibraryArgs),
    /// Crunched netlists against the full extraction in ngspice
    Compare(necrun::compare::CompareArgs),
    /// Setup-hold contours of the full and crunched netlists at the nominal slews
    Contour(necrun::contour::ContourArgs),
    /// Histograms of setup and hold against the kit, from signoff's comparison
    KitCompare(necrun::kitcompare::KitCompareArgs),
    /// Delays, transitions and pin capacitance of one cell at several largest time steps
    Timestep(necrun::char::timestep::TimestepArgs),
    /// Gate capacitance that the models' layout allowance adds, against Magic's extraction near each gate
    Allowance(necrun::extract::allowance::AllowanceArgs),
    /// Netlists of an extracted cell with its capacitance or resistance taken apart, for the attribution of setup
    Attribute(necrun::extract::attribution::AttributeArgs),
    /// Metal1 coupling per um from Magic, OpenRCX and a closed form
    Coupling(necrun::extract::coupling::CouplingArgs),
}

fn main() {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Extract(args) => necrun::extract::run(args),
        Command::Crunch(args) => necrun::rc::run(args),
        Command::Char(args) => necrun::char::run(args),
        Command::Elmore(args) => necrun::elmore::run(args),
        Command::Study(args) => necrun::study::run(args),
        Command::Library(args) => necrun::library::run(args),
        Command::Compare(args) => necrun::compare::run(args),
        Command::Contour(args) => necrun::contour::run(args),
        Command::KitCompare(args) => necrun::kitcompare::run(args),
        Command::Timestep(args) => necrun::char::timestep::run(args),
        Command::Allowance(args) => necrun::extract::allowance::run(args),
        Command::Attribute(args) => necrun::extract::attribution::run(args),
        Command::Coupling(args) => necrun::extract::coupling::run(args),
    };
    if let Err(error) = result {
        eprintln!("necrun: {error:#}");
        std::process::exit(1);
    }
}
