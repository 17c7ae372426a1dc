// ngspice runs
#include "spice.hpp"

#include <sys/resource.h>
#include <sys/stat.h>
#include <time.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <condition_variable>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include "ngspice_log.hpp"

namespace pll {

namespace {

std::string need(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

void make_folder(const std::string& path) {
    if (mkdir(path.c_str(), 0755) != 0 && errno != EEXIST)
        throw std::runtime_error("cannot make folder " + path);
}

std::string quote(const std::string& text) { return "'" + text + "'"; }

}  // namespace

int ngspice_jobs() {
    const char* value = std::getenv("PLLBENCH_JOBS");
    if (!value || !*value) return 1;
    const std::string text(value);
    std::size_t used = 0;
    int jobs = 0;
    try {
        jobs = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || jobs < 1 || jobs > 64)
        throw std::runtime_error("PLLBENCH_JOBS must be a whole number from 1 to 64, not '" + text + "'");
    return jobs;
}

int run_ngspice(const std::string& command) {
    static std::mutex guard;
    static std::condition_variable freed;
    static int running = 0;
    static const int slots = ngspice_jobs();

    // Wait for a free slot
    {
        std::unique_lock<std::mutex> lock(guard);
        freed.wait(lock, [] { return running < slots; });
        ++running;
    }
    const int status = std::system(command.c_str());
    {
        std::lock_guard<std::mutex> lock(guard);
        --running;
    }
    freed.notify_one();
    return status;
}

void write_spiceinit(const std::string& folder, const std::string& osdi) {
    std::ofstream init(folder + "/.spiceinit");
    init << "set num_threads=1\nset ngbehavior=hsa\nset csnumprec=12\nosdi " << osdi << "\n";
    if (!init) throw std::runtime_error("cannot write " + folder + "/.spiceinit");
}

Setting setting_from_environment() {
    Setting setting;
    setting.dir = need("SIGNOFF_DIR");
    setting.header = need("SIGNOFF_HEADER");
    setting.netlist = need("SIGNOFF_NETLIST");
    setting.corner = need("SIGNOFF_CORNER");
    setting.vdd = std::stod(need("SIGNOFF_VDD"));
    setting.wire_scale = std::stod(need("SIGNOFF_WIRE_SCALE"));
    setting.osdi = need("PDK_ROOT") + "/asap7/models/osdi/bsimcmg.osdi";
    return setting;
}

namespace {

// Write a run folder, run ngspice in it and check its log
void run_deck(const Setting& setting, const std::string& folder, const std::string& name, const std::string& circuit,
              const std::string& control, const RunFiles& files) {
    make_folder(folder);
    for (const auto& [file_name, text] : files) {
        std::ofstream file(folder + "/" + file_name);
        file << text;
        if (!file) throw std::runtime_error("cannot write " + folder + "/" + file_name);
    }
    write_spiceinit(folder, setting.osdi);
    {
        std::ofstream deck(folder + "/deck.sp");
        deck << "* " << name << "\n"
             << ".include " << setting.header << "\n"
             << ".include " << setting.netlist << "\n"
             << circuit << "\n"
             << ".control\n" << control << "\n.endc\n.end\n";
        if (!deck) throw std::runtime_error("cannot write " + folder + "/deck.sp");
    }

    // Run ngspice on one thread and keep its CPU time
    const std::string command = "cd " + quote(folder) +
                                " && { ngspice -b deck.sp > run.log 2>&1; status=$?; times > cpu.txt; exit $status; }";
    const int status = run_ngspice(command);
    if (status != 0) throw std::runtime_error("ngspice failed in " + folder + " (see run.log)");

    // Check the log for errors
    std::ifstream log(folder + "/run.log");
    std::string line;
    while (std::getline(log, line)) {
        if (line.rfind("Error", 0) == 0 || line.find("aborted") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos)
            throw std::runtime_error("ngspice reported '" + line + "' in " + folder);
    }
}

}  // namespace

std::vector<Trace> run_job(const Setting& setting, const std::string& name, const std::string& circuit,
                           const std::string& analysis, const std::vector<std::string>& vectors, double stop,
                           const RunFiles& files) {
    const std::string folder = setting.dir + "/" + name;
    std::string control = "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n" + analysis + "\nwrdata table.txt";
    for (const auto& vector : vectors) control += " " + vector;
    run_deck(setting, folder, name, circuit, control, files);

    // Check that the run reached its end
    auto traces = read_table(folder + "/table.txt");
    if (stop > 0 && traces.front().time.back() < stop * (1 - 1e-9))
        throw std::runtime_error("the run in " + folder + " stopped at " +
                                 std::to_string(traces.front().time.back()) + " s, before its end");
    return traces;
}

std::vector<Trace> run_transient(const Setting& setting, const std::string& name, const std::string& circuit,
                                 const Transient& transient, const std::vector<std::string>& vectors,
                                 const RunFiles& files, std::string* run_folder) {
    // Give each retry another node shunt as well as a shorter step. An operating point that fails
    // at one shunt often converges at the next, and 30 to 100 GOhm adds under 0.03 nA to any node.
    const char* shunts[] = {"", "option rshunt=1e11\n", "option rshunt=3e10\n"};
    double max_step = transient.max_step;

    // Clear the CPU times of retries left by an earlier run in the same folder
    for (const char* retry : {"_retry1", "_retry2"})
        std::remove((setting.dir + "/" + name + retry + "/cpu.txt").c_str());
    for (int attempt = 0;; ++attempt) {
        std::ostringstream analysis;
        analysis.precision(10);
        analysis << transient.before << (transient.before.empty() ? "" : "\n") << shunts[attempt] << "tran 1p "
                 << transient.stop
                 << " 0 " << max_step << (transient.use_initial_conditions ? " uic" : "") << "\n"
                 << transient.after;
        const std::string folder = attempt == 0 ? name : name + "_retry" + std::to_string(attempt);
        try {
            auto traces = run_job(setting, folder, circuit, analysis.str(), vectors, transient.stop, files);

            // Refuse a start from the transient operating point, which a shorter step does not cure
            const std::string path = setting.dir + "/" + folder;
            if (transient.refuse_transient_operating_point && started_from_transient_operating_point(path + "/run.log"))
                throw OperatingPointFallback(path);
            if (run_folder) *run_folder = path;
            return traces;
        } catch (const OperatingPointFallback&) {
            throw;
        } catch (const std::runtime_error& error) {
            // Refuse a run whose DC and transient operating points both failed, which a shorter step
            // does not cure either. A log that cannot be read leaves the run to the retries below.
            const std::string path = setting.dir + "/" + folder;
            bool failed_operating_point = false;
            if (transient.refuse_failed_operating_point) {
                try {
                    failed_operating_point = started_from_transient_operating_point(path + "/run.log");
                } catch (const std::runtime_error&) {
                    failed_operating_point = false;
                }
            }
            if (failed_operating_point) throw OperatingPointFallback(path);
            if (attempt == 2) throw;
            max_step /= 2;
            std::fprintf(stderr, "pllbench: %s; running it again with a largest step of %g s\n", error.what(),
                         max_step);
        }
    }
}

std::map<std::string, double> run_operating_point(const Setting& setting, const std::string& name,
                                                  const std::string& circuit, const RunFiles& files) {
    // Retry a failed operating point at the transient's other node shunts
    const char* shunts[] = {"", "option rshunt=1e11\n", "option rshunt=3e10\n"};
    std::string folder;
    for (int attempt = 0;; ++attempt) {
        folder = setting.dir + "/" + name + (attempt == 0 ? "" : "_retry" + std::to_string(attempt));
        try {
            run_deck(setting, folder, name, circuit,
                     std::string("option numdgt=12\n") + shunts[attempt] + "op\nprint all > op.txt", files);
            break;
        } catch (const std::runtime_error& error) {
            if (attempt == 2) throw;
            std::fprintf(stderr, "pllbench: %s; running it again at another node shunt\n", error.what());
        }
    }

    // Read every node voltage
    std::ifstream file(folder + "/op.txt");
    if (!file) throw std::runtime_error("no operating point written in " + folder);
    std::map<std::string, double> voltages;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string node, equals, value;
        if (!(words >> node >> equals >> value) || equals != "=")
            throw std::runtime_error("unreadable operating-point line '" + line + "' in " + folder);
        if (node.find('#') != std::string::npos) continue;
        const double number = std::strtod(value.c_str(), nullptr);
        if (!std::isfinite(number)) throw std::runtime_error("node " + node + " has no finite voltage in " + folder);
        voltages[node] = number;
    }
    if (voltages.empty()) throw std::runtime_error("empty operating point in " + folder);
    return voltages;
}

std::string read_file(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string deck_circuit(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read deck " + path);
    std::ostringstream circuit;
    std::string line;
    bool title = true, control = false, any = false;
    while (std::getline(file, line)) {
        if (title) {
            title = false;
            continue;
        }
        std::string word;
        std::istringstream(line) >> word;
        for (auto& letter : word) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
        if (word == ".control") control = true;
        if (!control && word != ".end") {
            circuit << line << "\n";
            any = any || (!word.empty() && word[0] != '*');
        }
        if (word == ".endc") control = false;
    }
    if (!any) throw std::runtime_error("deck " + path + " holds no circuit");
    return circuit.str();
}

std::string code_word(const std::string& name, int bits, int value) {
    if (value < 0 || value >= (1 << bits))
        throw std::runtime_error("code " + name + " = " + std::to_string(value) + " does not fit " +
                                 std::to_string(bits) + " bits");
    std::ostringstream text;
    for (int bit = 0; bit < bits; ++bit) {
        const bool high = (value >> bit) & 1;
        text << "Vcode_" << name << bit << " " << name << bit << "_drive 0 " << (high ? "{vdd}" : "0") << "\n"
             << "Rcode_" << name << bit << " " << name << bit << "_drive " << name << bit << " 1k\n";
    }
    return text.str();
}

double cpu_seconds() {
    rusage self{}, children{};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &children);
    auto seconds = [](const timeval& value) { return value.tv_sec + value.tv_usec * 1e-6; };
    return seconds(self.ru_utime) + seconds(self.ru_stime) + seconds(children.ru_utime) +
           seconds(children.ru_stime);
}

double thread_cpu_seconds() {
    timespec now{};
    if (clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now) != 0) throw std::runtime_error("no CPU clock for this thread");
    return static_cast<double>(now.tv_sec) + static_cast<double>(now.tv_nsec) * 1e-9;
}

}  // namespace pll
